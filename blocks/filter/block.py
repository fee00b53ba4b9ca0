"""The filter's declaration for the shared machinery (cpelab.blocks.get("filter")).

Netlist: `netlist()` -> the design's frac_lpf netlist (xschem, with the element's subcircuit included
from the element block).  Benches: blocks.filter.benches.  No layout yet (README.md "Not done").
"""
from __future__ import annotations

from pathlib import Path

from cpelab.blocks import Block

from . import benches
from .netlist import filter_netlist

HERE = Path(__file__).resolve().parent
TOP = "frac_lpf"


def netlist(lvs: bool = False) -> Path:
    if lvs:
        raise NotImplementedError("frac_lpf has no layout yet: no LVS netlist (blocks/filter/README.md)")
    return filter_netlist()


BLOCK = Block(name="filter", folder=HERE, cell=TOP, netlist=netlist, benches=benches.BENCHES,
              entry={"datasheet": "blocks.filter.datasheet", "design": "blocks.filter.design",
                     "schematic": "blocks.filter.schematic"},
              print_bench=benches.print_bench)
