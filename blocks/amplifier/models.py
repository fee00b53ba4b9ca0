"""Bench model files for the amplifier (trimmed combined library, pfet and nfet g5v0d10v5 kept).

`model_file(corner, mm, linear_r=True)` takes cpelab.models' trimmed section (with the
res_xhigh_po temperature coefficient restored) and, with `linear_r`, replaces the res_xhigh_po body
resistor's voltage-dependent expression by its value at the stated bias: no voltage across the unit
(the terminal-voltage term, |v(t1,t2)| < 10 mV per unit here) and the terminals VSUB below the body
(1.2 V: the amplifier's common mode above AVSS).  Why: the kit expression makes every unit a
behavioural element; with the 204 resistor units of a first draft of the block a chopped transient ran ~20x slower
(0.4 ms: 88 s against 4.3 s, build/amp_try, tt 27 C).  A linear resistor also gets its thermal noise
back (ngspice gives the expression-valued body no noise, kit-notes; an expression with `temper`
is also noiseless, so the temperature law moves to the instance's tc1/tc2).  tests/test_amp_models.py
checks the linear model against the kit expression in the amplifier's gain and bias (DC + AC).
"""
from __future__ import annotations

import hashlib
from pathlib import Path

from cpelab import models, spice

OUT = spice.BUILD / "amplifier/models"
FETS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
# the clock block's thin-oxide parts (its 1.8 V input inverters), kept when it drives the switches
CLOCK_FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
VSUB = 1.2

_OLD_HEAD = models.RBODY_NEW        # the body line as cpelab.models writes it (temperature law on)
_OLD_TAIL = ("(1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2))*\n"
             "+ (sub1+sub2*tanh(sub3*(min(v(sub,r1)+v(sub,r1),sub4)+sub5))) / (sub1+sub2*tanh(sub3*sub5)) }")
# constant value (no temper, no node voltage: a plain resistor, which ngspice gives thermal noise);
# the temperature law of cpelab.models (the combined card's tc1 = -1.47e-3 - 5e-7 rs, tc2, tnom
# 25 C) moves to the instance's tc1/tc2 with a model card whose tnom is the same
# (a number, not a {} expression: a brace on the instance line changed the Monte Carlo draws)
RS = {"nom": 2000.0, "hh": 2300.0, "hl": 2300.0, "ll": 1700.0, "lh": 1700.0}   # sheet rs per R corner


def _new(rc: str) -> str:
    return ("rbody t1 t2 resbodylin r = {rbody*(sub1+sub2*tanh(sub3*(-2*%g+sub5))) / (sub1+sub2*tanh(sub3*sub5))}"
            " tc1=%g tc2=%g\n.model resbodylin r tnom=%g"
            % (VSUB, models.RTC1_0 + models.RTC1_RS * RS[rc], models.RTC2, models.RTNOM))


def model_text(corner: str = "tt", mm: bool = False, linear_r: bool = True, clock_fets: bool = False) -> str:
    fet, rc = corner.split("+") if "+" in corner else models.CORNERS[corner]
    text = models.model_text(fet, rc, mm, rtc=True, rnoise=False, keep=FETS + (CLOCK_FETS if clock_fets else ()))
    if linear_r:
        start = text.index(".subckt  sky130_fd_pr__res_xhigh_po ")
        end = text.index(".ends sky130_fd_pr__res_xhigh_po", start)
        block = text[start:end]
        old = _OLD_HEAD + _OLD_TAIL
        if block.count(old) != 1:
            raise spice.SimulationError("res_xhigh_po body expression not found; the kit changed: "
                                        "revisit blocks/amplifier/models.py")
        text = text[:start] + block.replace(old, _new(rc)) + text[end:]
    return text


def model_file(corner: str = "tt", mm: bool = False, linear_r: bool = True, clock_fets: bool = False) -> Path:
    text = model_text(corner, mm, linear_r, clock_fets)
    tag = hashlib.sha1(text.encode()).hexdigest()[:8]
    p = OUT / f"{corner.replace('+', '_')}{'_mm' if mm else ''}{'_lin' if linear_r else '_kit'}{'_clk' if clock_fets else ''}_{tag}.spice"
    if not p.is_file():
        OUT.mkdir(parents=True, exist_ok=True)
        tmp = p.with_suffix(f".{tag}.tmp")
        tmp.write_text(text)
        tmp.replace(p)
    return p
