"""The self-test core's declaration for the shared machinery (cpelab.blocks.get("selftest")).

Cell selftest_core: the element, the chopper amplifier and the clock cell instanced from their own
blocks' generated cells, plus RREF (blocks/selftest/layout.py); schematic selftest_core.sch
(blocks.selftest.schematic); sign-off through cpelab.signoff (blocks.selftest.signoff: FLOW,
`make selftest-signoff`); system bench on the extracted core (blocks.selftest.system); datasheet
(blocks.selftest.datasheet, entries "datasheet" and "pex").
"""
from __future__ import annotations

from pathlib import Path

from cpelab.blocks import Block

from .layout import TOP
from .signoff import FLOW

HERE = Path(__file__).resolve().parent


def netlist(lvs: bool = False) -> Path:
    """The core's own xschem netlist (the blocks' subcircuits are not in it: LVS uses
    blocks.selftest.signoff.lvs_netlist, benches the extracted core)."""
    from cpelab import netlist as xs
    from cpelab.spice import BUILD
    from . import schematic
    schematic.write()
    return xs.cached_netlist(HERE / f"{TOP}.sch", BUILD / "selftest" / ("netlist_lvs" if lvs else "netlist"), lvs)


BLOCK = Block(name="selftest", folder=HERE, cell=TOP, netlist=netlist, flow=FLOW,
              entry={"datasheet": "blocks.selftest.datasheet", "pex": "blocks.selftest.datasheet",
                     "system": "blocks.selftest.system", "layout": "blocks.selftest.layout"})
