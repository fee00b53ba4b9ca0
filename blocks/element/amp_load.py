"""The element's load at IN: the amplifier's measured input capacitance plus routing (issue 8, item 3).

    python -m blocks.element.amp_load [--post] [--kit-r] [--corners tt:27,ss:-40,ff:85]

On the self-test chip the element's IN pin drives one input of the chopper amplifier
(blocks/amplifier).  The amplifier's own chopped transient deck (tb/chopped.spice, ideal clocks,
3.3 V, 500 Ohm per leg) is run with a 2.5 mV, 1 kHz sine on the INP leg only (INN held at the
common mode), and the input admittance at 1 kHz is taken by lock-in over one signal period:
Y = I(INP) / V(INP - INN); C_in = Im(Y) / (2 pi f).  The chopper swaps the inputs every half clock
period, so this is the time-averaged capacitance one input presents (what the element sees at its
band's low end), including the switches' own capacitance and the op-amps' bootstrapping.

The load the element is fitted and judged with (blocks.element.sizing.C_LOAD) is
max(1 pF, C_in + ROUTE_F): the issue's rule ("at least 1 pF until the amplifier exists, then its
measured value").  `load_f()` returns it from a measurement; the sizing keeps a literal so the
(slow) chopped transient does not run in every import; tests/test_element_load.py checks that the
literal is what a measurement gives.
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

from cpelab import spice

F_SIG = 1e3
V_SIG = 2.5e-3
C_FLOOR = 1e-12           # the issue's floor: at least 1 pF
# routing estimate, element IN -> amplifier INP on the self-test chip: a met2 line 1 um wide and
# at most 300 um long over field oxide/substrate.  Kit values (sky130A tech LEF / Magic extraction
# tables): met2 area 0.0168 fF/um^2 to substrate (rounded up to 0.02) and ~0.04 fF/um fringe per
# edge; 300 um x (1 x 0.02 + 2 x 0.04) = 30 fF.  Doubled for the vias, the neighbours and a longer
# route than planned: 60 fF.
ROUTE_LEN_UM, ROUTE_F = 300.0, 60e-15


def _bench(single_ended: bool = True):
    from cpelab import blocks
    amp = blocks.get("amplifier")
    g = amp.benches["gain"]
    dm = {"DMP": f"sin(0 {V_SIG:g} {F_SIG:g})", "DMN": ""} if single_ended else {}
    return g.with_(params={**g.params, **dm})


def measure(conditions=(("tt", 27.0),), dut: Path | None = None, kit_r: bool = False, tag: str = "amp_cin",
            log=None) -> list[dict]:
    """[{corner, temp, c_in_F, g_in_S}] for each condition, on the schematic (dut None) or `dut`."""
    from cpelab import bench as cb
    from blocks.amplifier import benches as ab
    import numpy as np
    saved = ab.LINEAR_R
    ab.LINEAR_R = not kit_r
    try:
        b = _bench()
        if dut is not None:     # extracted netlist: the amplifier's post-layout decks (.nodeset on pins only)
            from blocks.amplifier.postlayout import pex_tb
            b = b.with_(deck=pex_tb() / Path(b.deck).name)
        js = b.jobs(conditions=conditions, dut=dut, tag=tag + ("_kitr_" if kit_r else "_"))
        wds = cb.run(js, log=log)
    finally:
        ab.LINEAR_R = saved
    out = []
    for (corner, temp, *_), wd in zip(conditions, wds):
        d = ab.read(Path(wd) / "g.dat", ab.T_SETTLE + 1e-3)
        t0, t1 = ab.T_SETTLE, ab.T_SETTLE + 1e-3
        vi = ab.lockin(d["t"], d["vin"], F_SIG, t0, t1)
        ii = ab.lockin(d["t"], d["iip"], F_SIG, t0, t1)
        if abs(vi) < 0.5 * V_SIG:
            raise spice.SimulationError(f"amp_load: input swing {abs(vi):.3g} V in {wd}: the sine did not reach INP")
        y = -ii / vi          # i(VIP) flows into the source's + node: current into INP is -i(VIP)
        out.append({"corner": corner, "temp": float(temp), "c_in_F": float(y.imag / (2 * math.pi * F_SIG)),
                    "g_in_S": float(y.real), "workdir": str(wd)})
    return out


def load_f(c_in_F: float) -> float:
    """The element's load at IN from a measured amplifier input capacitance."""
    return max(C_FLOOR, c_in_F + ROUTE_F)


def check(c_in_F: float, c_load_F: float | None = None) -> list[str]:
    """Problems if the sizing's load (blocks.element.sizing.C_LOAD) is not what this measurement
    gives (the load rule above, to 1 fF)."""
    from .sizing import C_LOAD
    c_load_F = C_LOAD if c_load_F is None else c_load_F
    want = load_f(c_in_F)
    if abs(want - c_load_F) > 1e-15:
        return [f"sizing.C_LOAD = {c_load_F * 1e12:.3f} pF, but the amplifier's measured input "
                f"({c_in_F * 1e15:.1f} fF + {ROUTE_F * 1e15:.0f} fF routing) gives {want * 1e12:.3f} pF: "
                "set C_LOAD and re-run the sizing"]
    return []


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--post", action="store_true", help="also on the amplifier's C-only extraction")
    ap.add_argument("--kit-r", action="store_true", help="the kit's res_xhigh_po model (slow) instead of the stand-in")
    ap.add_argument("--corners", default="tt:27")
    a = ap.parse_args(argv)
    conds = tuple((c.split(":")[0], float(c.split(":")[1])) for c in a.corners.split(","))
    views = [("schematic", None)]
    if a.post:
        from blocks.amplifier.postlayout import extracted
        views.append(("C-only extraction", extracted("c")[0]))
    worst = 0.0
    for view, dut in views:
        for r in measure(conds, dut, a.kit_r, tag="amp_cin_" + ("post" if dut else "sch")):
            worst = max(worst, r["c_in_F"])
            print(f"{view} {r['corner']} {r['temp']:g} C ({'kit R' if a.kit_r else 'stand-in R'}): "
                  f"C_in = {r['c_in_F'] * 1e15:.1f} fF, G_in = {r['g_in_S'] * 1e9:.3f} nS")
    print(f"load = max(1 pF, {worst * 1e15:.1f} fF + {ROUTE_F * 1e15:.0f} fF routing) = {load_f(worst) * 1e12:.3f} pF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
