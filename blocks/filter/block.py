"""The filter's declaration for the shared machinery (cpelab.blocks.get("filter")).

Netlist: `netlist()` -> the design's frac_lpf netlist (xschem, with the element's subcircuit included
from the element block).  Benches: blocks.filter.benches.  Layout: CELL (built by blocks.filter.placement.build, the element's layout as a subcell;
LVS reference flat, blocks.filter.netlist.lvs_netlist) and FLOW = cpelab.signoff.Flow(CELL).
"""
from __future__ import annotations

from pathlib import Path

from cpelab.blocks import Block
from cpelab.signoff import Cell, Flow
from cpelab.spice import BUILD

from . import benches
from .netlist import filter_netlist, lvs_netlist

HERE = Path(__file__).resolve().parent
TOP = "frac_lpf"


PINS = ("IN", "OUT", "VB", "VDD", "GND")
KIT_DEVICES = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__res_xhigh_po_0p35",
               "sky130_fd_pr__cap_mim_m3_1")
LAYOUT_OUT = BUILD / "filter" / "layout"


def netlist(lvs: bool = False) -> Path:
    """Simulation netlist (element included); lvs=True: the flat LVS reference of the layout."""
    return lvs_netlist() if lvs else filter_netlist()


def _build(out_gds: Path) -> Path:
    from .placement import build
    return build(out_gds)


def _schematic(source: str = "sizing") -> Path:
    if source not in ("sizing", "repo"):
        raise ValueError(f"schematic source {source!r}: 'sizing' or 'repo'")
    return lvs_netlist()


CELL = Cell(top=TOP, pins=PINS, out=LAYOUT_OUT, build=_build, schematic=_schematic, devices=KIT_DEVICES,
            lvs_exact=True, rc_skip_nets=("GND", "VDD", "VB"))
FLOW = Flow(CELL)


BLOCK = Block(name="filter", folder=HERE, cell=TOP, netlist=netlist, benches=benches.BENCHES, flow=FLOW,
              entry={"datasheet": "blocks.filter.datasheet", "pex": "blocks.filter.postlayout", "design": "blocks.filter.design",
                     "schematic": "blocks.filter.schematic"},
              print_bench=benches.print_bench)
