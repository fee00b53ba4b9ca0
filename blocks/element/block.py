"""The element's declaration for the shared machinery (cpelab.blocks.get("element")).

Netlists: `netlist()` -> build/element/netlist/cpe_element.spice (simulation), `netlist(lvs=True)` ->
cpe_element_lvs.spice, both from cpe_element.sch by xschem.  Layout: the cell description CELL
(build by blocks.element.placement.build, LVS reference from the sizing's schematic, kit devices,
structure rules) and FLOW = cpelab.signoff.Flow(CELL).  Benches: blocks.element.benches.
"""
from __future__ import annotations

from pathlib import Path

from cpelab.blocks import Block
from cpelab.signoff import Cell, Flow
from cpelab.signoff import faults as _faults

from . import benches
from .netlists import LAYOUT_OUT, netlist, schematic_netlist

HERE = Path(__file__).resolve().parent
TOP = "cpe_element"
PINS = ("IN", "RET", "VB", "DNW")
# the only kit devices the signed-off element may contain
KIT_DEVICES = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__res_xhigh_po_0p35",
               "sky130_fd_pr__res_xhigh_po_1p41")


def _build(out_gds: Path) -> Path:
    from .placement import build
    return build(out_gds)


STRUCTURE = (
    # n-well ring over the deep n-well's edge, its n-tap closed, no 2 um of n-tap without a licon
    # (the reference draws them at 0.34 um pitch; 2 um = a handful of missing contacts is a defect)
    ("well_ring", {"well": "nwell", "over": "dnwell", "tap": ("tap", "nsdm"), "cut": "licon",
                   "max_gap_um": 2.0, "label": "n-well ring of the isolated p-well"}),
    ("covered", {"what": ("poly", "diff"), "by": "dnwell", "label": "gate area(s)", "by_label": "deep n-well",
                 "empty": "no gate-capacitor gates found"}),
    ("ring", {"ring": ("tap", "psdm"), "content": ("poly", "diff", "dnwell", "nwell", "met1", "met2"),
              "label": "closed p-tap guard ring", "allow": ("m1_pin", "m2_pin")}),
)
# what each pin must reach through conductors only (cpelab.signoff.connect); every pin is also
# checked for a floating island.  VB has no rule here: its path changes with the bulk limiter.
PINS_REACH = {"DNW": ("ntap", "dnwell"), "RET": ("ptap", "substrate")}

CELL = Cell(top=TOP, pins=PINS, pins_reach=PINS_REACH, area_row="elem_area",
            out=LAYOUT_OUT, build=_build, schematic=schematic_netlist,
            devices=KIT_DEVICES, structure=STRUCTURE, lvs_exact=True,
            rc_skip_nets=("RET", "VB", "PW", "DNW"), faults=_faults.for_cell(TOP))
FLOW = Flow(CELL)
FAULTS = CELL.faults

BLOCK = Block(name="element", folder=HERE, cell=TOP, netlist=netlist, benches=benches.BENCHES, flow=FLOW,
              entry={"datasheet": "blocks.element.datasheet", "pex": "blocks.element.postlayout",
                     "netlist": "blocks.element.netlists", "analysis": "blocks.element.analysis"},
              print_bench=benches.print_bench)
