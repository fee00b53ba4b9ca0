"""The element's netlists (python -m blocks.element.netlists: write the schematic from the sizing,
then netlist it): the simulation and LVS netlists of the committed schematic, and the LVS
netlist of the schematic written from the current sizing (the layout's LVS reference)."""
from __future__ import annotations

import tempfile
from pathlib import Path

from cpelab import netlist as xs
from cpelab.spice import BUILD

HERE = Path(__file__).resolve().parent
TOP = "cpe_element"
NETLIST_OUT = BUILD / "element/netlist"
LAYOUT_OUT = BUILD / "element/layout"


def netlist(lvs: bool = False, sch: Path | None = None, out_dir: Path | None = None) -> Path:
    """Netlist of the element's schematic (regenerated when the schematic or symbol is newer)."""
    return xs.cached_netlist(Path(sch) if sch else HERE / f"{TOP}.sch", Path(out_dir) if out_dir else NETLIST_OUT, lvs)


element_netlist = netlist


def schematic_netlist(source: str = "sizing") -> Path:
    """xschem LVS netlist of cpe_element.

    source='sizing': the schematic written by blocks.element.schematic from the current sizing into
    build/element/layout/sch_*/ and netlisted by xschem (tracks a sizing change, as the layout does);
    source='repo': the committed blocks/element/cpe_element.sch."""
    if source == "repo":
        return netlist(lvs=True)
    if source != "sizing":
        raise ValueError(f"schematic source {source!r}: 'sizing' or 'repo'")
    from . import schematic
    # a folder per call: graders run in parallel (lab 03 proofs) and must not share one file
    LAYOUT_OUT.mkdir(parents=True, exist_ok=True)
    d = Path(tempfile.mkdtemp(prefix="sch_", dir=LAYOUT_OUT))
    sch, _ = schematic.write(d)
    return netlist(lvs=True, sch=sch, out_dir=d)


def main(argv=None) -> int:
    from . import schematic
    for p in schematic.write():
        print(p)
    print(netlist())
    print(netlist(lvs=True))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
