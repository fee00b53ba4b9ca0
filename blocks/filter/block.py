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


# Phase C: the signed-off circuit is the Sallen-Key-type section (design.sk_design); placement.py still
# draws the phase-B cascade (Ra, follower, Rb/Cb).  Until the SK section is drawn the layout flow refuses
# to run rather than sign off a layout of another circuit (README.md "Not done").
LAYOUT_DRAWN = False
LAYOUT_MISSING = ("frac_lpf layout: blocks/filter/placement.py draws the phase-B cascade (Ra, follower, Rb, Cb); "
                  "the phase-C Sallen-Key section (R1, R2, C1 = ~305 MIM units, 110 uA follower) has no layout yet")


def _build(out_gds: Path) -> Path:
    if not LAYOUT_DRAWN:
        from cpelab.spice import SimulationError
        raise SimulationError(LAYOUT_MISSING)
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
