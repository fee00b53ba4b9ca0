"""The cell description a block hands to the sign-off flow."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .layers import SKY130


@dataclass
class Cell:
    top: str                                   # top cell name (= the schematic's subckt name)
    pins: tuple                                # pin order of the subckt, e.g. ("IN", "RET", "VB", "DNW")
    out: Path                                  # build folder of the layout flow
    build: Callable[[Path], Path]              # build(out_gds) -> GDS path (generates and places)
    schematic: Callable[[str], Path]           # schematic(source) -> LVS netlist ("sizing", "repo", ...)
    devices: tuple                             # kit device models the cell may contain
    structure: tuple = ()                      # rules for cpelab.signoff.structure, e.g. ("covered", {...})
    layers: dict = field(default_factory=lambda: dict(SKY130))
    lvs_exact: bool = True                     # LVS also requires equal device counts per model and size
    rc_skip_nets: tuple = ()             # nets the R+C extraction does not mesh (big planes)
    faults: dict = field(default_factory=dict)  # name -> fn(src_gds, dst_gds): planted faults
    kit: str = "sky130A"                       # kit folder under $PDK_ROOT (cpelab.signoff.tools.KITS)
    klayout_drc: Callable | None = None        # klayout_drc(gds, work) -> error count, for a kit whose
                                               # KLayout deck the flow does not run itself
    lvs_extract: str = "extract.tcl"          # flow/magic script of the LVS extraction; "extract_hier.tcl"
                                               # keeps standard cells as subcircuits (hd designs)
    extra_checks: tuple = ()                   # (name, fn(gds) -> list of problems) run by signoff()
    # cpelab.signoff.connect: {pin: (conductor, region)} the pin must reach through conductors only,
    # e.g. {"DNW": ("ntap", "dnwell")}; every pin is also checked for a floating island
    pins_reach: dict = field(default_factory=dict)
    # every net connected through conductors (not wells); None = on for the sky130A kit, whose layer
    # map cpelab.signoff.connect knows, off for another kit until its map is written
    connectivity: bool | None = None
    area_row: str | None = None                # spec row whose upper limit the bounding box is held to
    # device counts through the sub-circuits defined in the netlists (a multi-cell top whose
    # schematic instances the blocks' subcircuits: blocks/selftest); kit devices and `devices`
    # (e.g. hd cells compared at their own level) are never expanded
    lvs_flat: bool = False
