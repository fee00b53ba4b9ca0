"""xschem netlists of the clock cells into build/clocks/netlist/ (regenerated when stale), through
cpelab.netlist.  A cell's netlist also holds the schematics of the cells it instantiates (chop_clk
holds ls_1v8_3v3), so every schematic and symbol of this folder counts for staleness."""
from __future__ import annotations

from pathlib import Path

from cpelab.netlist import NetlistError, netlist_schematic  # noqa: F401  (NetlistError re-exported)
from cpelab.spice import BUILD

HERE = Path(__file__).resolve().parent
OUT = BUILD / "clocks/netlist"
CELLS = ("ls_1v8_3v3", "chop_clk")


def netlist(cell: str, out_dir: Path | None = None, src_dir: Path = HERE, lvs: bool = False) -> Path:
    """xschem netlist of `cell`.sch as a subcircuit (lvs=True: the symbols' LVS format)."""
    sch = Path(src_dir) / f"{cell}.sch"
    if not sch.is_file():
        raise NetlistError(f"schematic not found: {sch}")
    out_dir = Path(out_dir) if out_dir else OUT
    target = out_dir / f"{cell}.spice"
    srcs = list(Path(src_dir).glob("*.sch")) + list(Path(src_dir).glob("*.sym"))
    if target.is_file() and all(p.stat().st_mtime < target.stat().st_mtime for p in srcs) \
            and f"** sch_path: {sch.resolve()}" in target.read_text():
        return target
    return netlist_schematic(sch, out_dir, lvs=lvs, name=target.name)
