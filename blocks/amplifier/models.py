"""Bench model files for the amplifier: cpelab.models' trimmed combined library with the pfet and nfet
g5v0d10v5 kept (and the clock block's thin-oxide FETs when it drives the switches).

`model_file(corner, mm, linear_r=True)`: with `linear_r`, cpelab.models' linearised res_xhigh_po body
(option `rlin`) at the amplifier's bias: no voltage across a unit (|v(t1,t2)| < 10 mV per unit here)
and its terminals VSUB = 1.2 V above the substrate (the amplifier's common mode above AVSS).  Why: the
kit expression made a chopped transient ~20x slower with the first draft's 204 units (0.4 ms: 88 s
against 4.3 s, tt 27 C) and ngspice gives it no thermal noise (kit-notes).  tests/test_amp_models.py
checks the stand-in against the kit expression in the amplifier's gain, offset and noise.
"""
from __future__ import annotations

from pathlib import Path

from cpelab import models

FETS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
# the clock block's thin-oxide parts (its 1.8 V input inverters), kept when it drives the switches
CLOCK_FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
VSUB = 1.2


def _args(corner: str, linear_r: bool, clock_fets: bool) -> tuple:
    fet, rc = corner.split("+") if "+" in corner else models.CORNERS[corner]
    return fet, rc, dict(rtc=True, rnoise=False, keep=FETS + (CLOCK_FETS if clock_fets else ()),
                         rlin=VSUB if linear_r else None)


def model_text(corner: str = "tt", mm: bool = False, linear_r: bool = True, clock_fets: bool = False) -> str:
    fet, rc, kw = _args(corner, linear_r, clock_fets)
    return models.model_text(fet, rc, mm, **kw)


def model_file(corner: str = "tt", mm: bool = False, linear_r: bool = True, clock_fets: bool = False) -> Path:
    fet, rc, kw = _args(corner, linear_r, clock_fets)
    return models.model_file(fet, rc, mm, **kw)
