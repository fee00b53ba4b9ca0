"""The SG13G2 element's declaration for the shared machinery (cpelab.blocks.get("element_sg13g2")).

Netlist: `netlist()` -> build/element_sg13g2/netlist/cpe_element_sg13g2.spice (xschem, the kit's
xschemrc).  Benches: blocks.element_sg13g2.benches (cpelab.bench.Bench on the kit hook
cpelab.models.KIT_SG13G2).  Layout: CELL (built by layout/build_layout.py in KLayout with the kit's
PCells) and FLOW = cpelab.signoff.Flow(CELL) with kit "ihp-sg13g2": Magic drc(full) and Magic +
netgen LVS with the kit's libs.tech/magic and libs.tech/netgen set-up (the LVS of record, exact device
counts and sizes), the kit's KLayout DRC deck (run_drc.py, every table) as the KLayout DRC, and two
extra checks: the drawn ISO tie (geometric: neither LVS can see ISO, README "Sign-off") and the
kit's KLayout LVS as a second opinion.
"""
from __future__ import annotations

import shutil
from pathlib import Path

from cpelab.blocks import Block
from cpelab.signoff import Cell, Flow

from . import benches, kit

HERE = Path(__file__).resolve().parent
TOP = "cpe_element_sg13g2"
PINS = ("IN", "RET", "VB", "ISO")
KIT_DEVICES = ("sg13_hv_nmos", "rppd")
LAYOUT_OUT = kit.BUILD / "layout"


def netlist(lvs: bool = False) -> Path:
    from . import schematic, signoff
    sim = schematic.netlist()
    return signoff.magic_lvs_netlist(sim) if lvs else sim


def _build(out_gds: Path, fault: str = "") -> Path:
    from . import signoff
    out_gds = Path(out_gds)
    gds = signoff.build(fault, out_dir=out_gds.parent)
    if gds.resolve() != out_gds.resolve():
        shutil.copyfile(gds, out_gds)
        shutil.copyfile(gds.with_suffix(".json"), out_gds.with_suffix(".json"))
    return out_gds


def _schematic(source: str = "sizing") -> Path:
    # the committed schematic is generated from the sizing (tests check it is not stale): one source
    if source not in ("sizing", "repo"):
        raise ValueError(f"schematic source {source!r}: 'sizing' or 'repo'")
    return netlist(lvs=True)


def _klayout_drc(gds: Path, work: Path | None = None) -> int:
    from . import signoff
    d = signoff.drc(gds, run_dir=work, mp=1)
    return d["count"]


def _iso_tie(gds: Path) -> list[str]:
    from . import signoff
    r = signoff.iso_tie(gds)
    return [] if r["iso_tied"] else [f"ISO tie (geometric check): {r['iso_why']}"]


def _klayout_lvs(gds: Path) -> list[str]:
    from . import signoff
    r = signoff.lvs(gds)
    return [] if r["match"] else [f"kit KLayout LVS (second opinion): {r}"]


def _fault(name):
    def make(src: Path, dst: Path) -> Path:
        return _build(dst, name)
    return make


CELL = Cell(top=TOP, pins=PINS, out=LAYOUT_OUT, build=_build, schematic=_schematic, devices=KIT_DEVICES,
            structure=(), lvs_exact=True, rc_skip_nets=("RET", "VB", "ISO"), kit="ihp-sg13g2",
            klayout_drc=_klayout_drc,
            extra_checks=(("iso_tie", _iso_tie), ("klayout_lvs", _klayout_lvs)),
            faults={n: _fault(n) for n in ("spacing", "open", "nobulay", "nolabel")})
FLOW = Flow(CELL)
FAULTS = CELL.faults

BLOCK = Block(name="element_sg13g2", folder=HERE, cell=TOP, netlist=netlist, benches=benches.BENCHES,
              flow=FLOW, entry={"datasheet": "blocks.element_sg13g2.datasheet",
                                "pex": "blocks.element_sg13g2.pex",
                                "devices": "blocks.element_sg13g2.devices"},
              print_bench=benches.print_bench)
