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

from blocks.element.block import KIT_DEVICES as ELEMENT_DEVICES, STRUCTURE as ELEMENT_STRUCTURE

from . import benches
from .netlist import filter_netlist, lvs_netlist

HERE = Path(__file__).resolve().parent
TOP = "frac_lpf"


PINS = ("IN", "OUT", "VB", "VDD", "GND")
# the filter's own devices and the element's (its layout is flattened into the filter's extraction)
KIT_DEVICES = tuple(dict.fromkeys(("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5",
                                   "sky130_fd_pr__res_xhigh_po_0p35", "sky130_fd_pr__cap_mim_m3_1")
                                  + tuple(ELEMENT_DEVICES)))
LAYOUT_OUT = BUILD / "filter" / "layout"


def netlist(lvs: bool = False) -> Path:
    """Simulation netlist (element included); lvs=True: the flat LVS reference of the layout."""
    return lvs_netlist() if lvs else filter_netlist()


# Phase C: placement.py draws the Sallen-Key-type section (design.sk_design).  LAYOUT_DRAWN = False would make
# the layout flow refuse to run (kept for a design change that the layout does not follow yet).
LAYOUT_DRAWN = True
LAYOUT_MISSING = ("frac_lpf layout: blocks/filter/placement.py does not draw the signed-off circuit "
                  "(set LAYOUT_DRAWN = True when it does)")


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


def pins_at_edge(gds: Path) -> list[str]:
    """Every pin a met3 pin shape with its label at the cell's edge (cpelab.signoff.pins)."""
    from cpelab.signoff.pins import pins_at_edge as found
    f = found(gds, TOP)
    return [f"pin {p}: no pin shape with its label at the cell edge" for p in PINS if p not in f]


# the element's isolated p-well stays intact inside the filter (its own structure rule, from the registry)
STRUCTURE = tuple(r for r in ELEMENT_STRUCTURE if r[0] == "well_ring")
PINS_REACH = {"VDD": ("ntap", "dnwell"), "GND": ("ptap", "substrate")}

CELL = Cell(top=TOP, pins=PINS, out=LAYOUT_OUT, build=_build, schematic=_schematic, devices=KIT_DEVICES,
            structure=STRUCTURE, pins_reach=PINS_REACH, extra_checks=(("pins at the edge", pins_at_edge),),
            lvs_exact=True, rc_skip_nets=("GND", "VDD", "VB", "cpe_element_0.PW"))
FLOW = Flow(CELL)


BLOCK = Block(name="filter", folder=HERE, cell=TOP, netlist=netlist, benches=benches.BENCHES, flow=FLOW,
              entry={"datasheet": "blocks.filter.datasheet", "pex": "blocks.filter.postlayout", "design": "blocks.filter.design",
                     "schematic": "blocks.filter.schematic"},
              print_bench=benches.print_bench)
