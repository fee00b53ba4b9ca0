"""The clock block's declaration for the shared machinery (cpelab.blocks.get("clocks")).

Cell: chop_clk (hd divider + two drawn 1.8 -> 3.3 V level shifters), netlisted by xschem
(blocks.clocks.netlist).  Benches: the `ls` bench as a cpelab.bench declaration (blocks.clocks.benches.LS);
the chop_clk transient, power-up and fast-model comparison decks are built by blocks.clocks.benches
(they need the yosys divider netlist and the XSPICE fast model).  Layout: the whole clock cell
chop_clk (blocks.clocks.clockcell: the OpenROAD-placed hd divider of blocks.clocks.pnr in its own
isolated p-well + two level shifters of blocks.clocks.layout), signed off through cpelab.signoff
(FLOW; `make clocks-signoff`).
"""
from __future__ import annotations

from pathlib import Path

from cpelab.blocks import Block

from . import benches, netlist as _netlist

HERE = Path(__file__).resolve().parent
TOP = "chop_clk"


def netlist(lvs: bool = False, cell: str = TOP) -> Path:
    if lvs:
        from .layout import lvs_netlist
        return lvs_netlist(cell)
    return _netlist.netlist(cell)


def _print_bench(name, measured):
    for r in (measured if isinstance(measured, list) else [measured]):
        print({k: (round(v, 4) if isinstance(v, float) else v) for k, v in r.items()})


def _flow():
    try:
        from .clockcell import FLOW
    except ImportError:        # layout module not present
        return None
    return FLOW


BLOCK = Block(name="clocks", folder=HERE, cell=TOP, netlist=netlist, benches={"ls": benches.LS},
              flow=_flow(), entry={"datasheet": "blocks.clocks.datasheet"}, print_bench=_print_bench)
