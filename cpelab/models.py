"""Trimmed sky130 model files for the benches of every block, generated into build/models/.

A section of the combined library (`.lib sky130.lib.spice tt` ...) spends nearly all of its
~6 s load in continuous/models_fet.spice (2 MB, every FET).  `model_file()` writes the same section
with that one file replaced by the only FET subcircuit the element uses
(sky130_fd_pr__nfet_g5v0d10v5); every other file of the section is included unchanged, from the
kit.  tests/test_element_models.py checks once that the trimmed file gives the same impedance as
the full library section.

Corners: the combined library's sections are FET corners (tt ss ff sf fs, nominal R and C) and
resistor/capacitor corners (ll hh hl lh, typical FETs); `*_mm` adds per-instance mismatch.
`model_file(fet, rc, mm)` builds any combination the same way the library builds its sections
(parameters_fet_<fet>, parameters_res_<rc>, parameters_cap_<rc>, rescap/res_<rc>__cap_<rc>), so
the library's own sections are reproduced exactly and cross corners (ss with hh ...) are possible.

Temperature of res_xhigh_po (kit-notes): the combined model declares tc1 = -1.47e-3 - 5e-7 rs
(= -2.47e-3 at rs = 2000), tc2 = 2.7e-6 (tnom 25 C) on its body resistor's model card, but the
body resistance is a voltage-dependent expression, and ngspice ignores a model card's temperature
coefficients there (R is flat over -40..85 C).  With `rtc=True` (the default for the benches) the
trimmed file multiplies the body expression by (1 + tc1 dT + tc2 dT^2), dT = temper - 25, with the
card's own expression for tc1 (rs is the corner's sheet-resistance parameter, so hh and ll get
their own tc1).  The ngspice library's -1.47e-3 (instance, tnom 27) is the rs-free term alone; the
card that the pinned combined library ships is followed.  tests/test_element_models.py checks
R(T)/R(25 C) against `r_temp_factor()` (the card's expression evaluated here).  The head resistors
(`reshead`, constant value) keep their card tc, which ngspice applies itself.

Noise of res_xhigh_po: for the same reason (an expression-valued resistor is a behavioural
element) ngspice gives the body resistor no thermal noise at all.  `rnoise=True` (used by the noise
bench only) adds the instance flag `noisy=1` to that line, which restores its 4kT/R noise; the
noise bench reports the element's noise both ways.

hd standard cells: `keep=KEEP_HD` keeps their nfet_01v8 / pfet_01v8_hvt (and the 3.3 V
g5v0d10v5 pair of the level shifters); the legacy special_nfet_01v8 / special_pfet_01v8_hvt of
their flip-flops come with the corner file corners/<fet>.spice that every trimmed file includes
(adding them again redefines them and ngspice fails).  tests/test_clocks_models.py checks the
trimmed file against the full library section.
"""
from __future__ import annotations

import hashlib
import os
import threading
import re
from pathlib import Path

from . import spice

OUT = spice.BUILD / "models"
FET_CORNERS = ("tt", "ss", "ff", "sf", "fs")
RC = {"nom": ("res_nom", "cap_nom", "res_typical__cap_typical"),
      "hh": ("res_high", "cap_high", "res_high__cap_high"),
      "ll": ("res_low", "cap_low", "res_low__cap_low"),
      "hl": ("res_high", "cap_low", "res_high__cap_low"),
      "lh": ("res_low", "cap_high", "res_low__cap_high")}
KEEP_FETS = ("sky130_fd_pr__nfet_g5v0d10v5",)
# the hd cells at transistor level and the drawn 3.3 V level shifters (the clock block)
KEEP_HD = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
           "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")

# corner label -> (FET corner, R/C corner), as the library's own sections combine them
CORNERS = {"tt": ("tt", "nom"), "ss": ("ss", "nom"), "ff": ("ff", "nom"), "sf": ("sf", "nom"),
           "fs": ("fs", "nom"), "hh": ("tt", "hh"), "ll": ("tt", "ll"), "hl": ("tt", "hl"),
           "lh": ("tt", "lh")}

RBODY_OLD = "rbody t1 t2 resbody r = {rbody*"
# the combined model card's own coefficients for the res_xhigh_po body (continuous/
# models_resistors.spice: `.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
# tc2 = 2.7e-6 tnom = 25`), which ngspice does not apply to the expression-valued body: tc1 follows
# the corner's sheet resistance rs (2000 nominal, 2300 hh, 1700 ll: -2.47e-3, -2.62e-3, -2.32e-3)
RS_PARAM = "sw_sky130_fd_pr__res_xhigh_po_rs"
RTC1_0, RTC1_RS, RTC2, RTNOM = -1.47e-3, -5e-7, 2.7e-6, 25.0
RBODY_NEW = ("rbody t1 t2 resbody r = {rbody*(1+(%g%+g*%s)*(temper-%g)+(%g)*(temper-%g)**2)*"
             % (RTC1_0, RTC1_RS, RS_PARAM, RTNOM, RTC2, RTNOM))


def r_temp_factor(temp: float, rs: float = 2000.0) -> float:
    """R(T)/R(tnom) of the res_xhigh_po body by the card's expression (what rtc=True applies)."""
    dt = temp - RTNOM
    return 1.0 + (RTC1_0 + RTC1_RS * rs) * dt + RTC2 * dt * dt


def _lib_dir() -> Path:
    return spice.combined_lib().parent


def _extract_fets(text: str, keep=KEEP_FETS) -> str:
    out, on, found = [], False, set()
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            on = low.split()[1] in keep
            if on:
                found.add(low.split()[1])
        if on:
            out.append(line)
        if low.startswith(".ends") and on:
            on = False
    if found != set(keep):
        raise spice.SimulationError(f"models_fet.spice lacks {sorted(set(keep) - found)}: the kit changed")
    return "\n".join(out) + "\n"


RBODY_END = "(sub1+sub2*tanh(sub3*sub5)) }"


# Linearised res_xhigh_po body (option `rlin`): the body's voltage-dependent expression replaced by
# its value at no voltage across the unit (the |v(t1,t2)| term) and the terminals `rlin` volts above
# the substrate terminal (the body's bias).  Why (blocks/amplifier/README.md, 'Resistor model'): the
# kit expression makes every unit a behavioural element, ~20x slower in chopped transients, and
# noiseless in ngspice; a constant-value body gets its 4kT/R noise back.  A brace expression with
# `temper` is noiseless too, so the temperature law (the card's tc1 = -1.47e-3 - 5e-7 rs, tc2, tnom
# 25 C) moves to the instance's tc1/tc2 (numbers, per R corner: a brace on the instance line changed
# the Monte Carlo draws) with a model card whose tnom is the same.  Used by the amplifier's CI benches;
# tests/test_amp_models.py checks it against the kit expression in the amplifier (gain, offset, noise).
RLIN_RS = {"nom": 2000.0, "hh": 2300.0, "hl": 2300.0, "ll": 1700.0, "lh": 1700.0}   # sheet rs per R corner
RBODY_TAIL = ("(1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2))*\n"
              "+ (sub1+sub2*tanh(sub3*(min(v(sub,r1)+v(sub,r1),sub4)+sub5))) / (sub1+sub2*tanh(sub3*sub5)) }")


def _rbody_linear(rc: str, vsub: float) -> str:
    return ("rbody t1 t2 resbodylin r = {rbody*(sub1+sub2*tanh(sub3*(-2*%g+sub5))) / (sub1+sub2*tanh(sub3*sub5))}"
            " tc1=%g tc2=%g\n.model resbodylin r tnom=%g"
            % (vsub, RTC1_0 + RTC1_RS * RLIN_RS[rc], RTC2, RTNOM))


def _resistors(text: str, rtc: bool, rnoise: bool = False, rlin: float | None = None, rc: str = "nom") -> str:
    if rlin is not None:
        # the temperature law goes onto the linear body's instance; the expression line is replaced whole
        start = text.index(".subckt  sky130_fd_pr__res_xhigh_po ")
        end = text.index(".ends sky130_fd_pr__res_xhigh_po", start)
        block = text[start:end]
        old = RBODY_NEW + RBODY_TAIL
        block = block.replace(RBODY_OLD, RBODY_NEW)
        if block.count(old) != 1:
            raise spice.SimulationError("res_xhigh_po body expression not found; the kit changed: "
                                        "revisit cpelab.models (rlin)")
        return text[:start] + block.replace(old, _rbody_linear(rc, rlin)) + text[end:]
    if not (rtc or rnoise):
        return text
    # only the xhigh_po body: its model card tc1 is -1.47e-3 - 5e-7*rs
    start = text.index(".subckt  sky130_fd_pr__res_xhigh_po ")
    end = text.index(".ends sky130_fd_pr__res_xhigh_po", start)
    block = text[start:end]
    if RBODY_OLD not in block:
        raise spice.SimulationError("res_xhigh_po body line not found; the kit changed: revisit cpelab.models")
    if rtc:
        block = block.replace(RBODY_OLD, RBODY_NEW)
    if rnoise:
        if block.count(RBODY_END) != 1:
            raise spice.SimulationError("res_xhigh_po body line end not found; the kit changed")
        block = block.replace(RBODY_END, RBODY_END + " noisy=1")
    return text[:start] + block + text[end:]


def model_text(fet: str = "tt", rc: str = "nom", mm: bool = False, rtc: bool = True,
               rnoise: bool = False, keep: tuple = KEEP_FETS, rlin: float | None = None) -> str:
    """rlin: the linearised res_xhigh_po body at that body-to-substrate bias (V; see _rbody_linear;
    its temperature law is always on, rtc and rnoise do not apply to it)."""
    if fet not in FET_CORNERS or rc not in RC:
        raise ValueError(f"unknown corner fet={fet!r} rc={rc!r}")
    d = _lib_dir()
    cont, rescap = d / "continuous", d / "rescap"
    pres, pcap, rfile = RC[rc]
    inc = lambda p: f'.include "{p}"'
    parts = [f"* trimmed sky130 combined models: FET {fet}, R/C {rc}, mismatch {'on' if mm else 'off'}, "
             f"res_xhigh_po tc {'applied' if rtc else 'as in the kit (ignored by ngspice)'}, "
             f"body noise {'on (noisy=1)' if rnoise else 'as in the kit (none)'}"
             + (f", res_xhigh_po body LINEARISED at {rlin:g} V above the substrate (constant value, 4kT/R noise)"
                if rlin is not None else ""),
             f"* generated by cpelab.models from {d}",
             f".param MC_MM_SWITCH={1 if mm else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             inc(cont / f"parameters_fet_{fet}.spice"), inc(cont / f"parameters_{pres}.spice"),
             inc(cont / f"parameters_{pcap}.spice"), inc(cont / "models_global.spice"),
             _extract_fets((cont / "models_fet.spice").read_text(), tuple(keep)),
             inc(cont / "models_bjt.spice"), inc(cont / "models_diodes.spice"),
             _resistors((cont / "models_resistors.spice").read_text(), rtc, rnoise, rlin, rc),
             inc(cont / "models_capacitors.spice"),
             inc(d / f"corners/{fet}.spice"), inc(d / f"corners/{fet}/specialized_cells.spice"),
             (rescap / f"{rfile}.spice").read_text().replace(
                 '.include "sky130_fd_pr__model__res.model.spice"',
                 inc(rescap / "sky130_fd_pr__model__res.model.spice")),
             inc(rescap / f"{rfile}__lin.spice")]
    return "\n".join(parts) + "\n"


def model_file(fet: str = "tt", rc: str = "nom", mm: bool = False, rtc: bool = True,
               rnoise: bool = False, keep: tuple = KEEP_FETS, rlin: float | None = None) -> Path:
    """Path of the trimmed model file (written once per content)."""
    text = model_text(fet, rc, mm, rtc, rnoise, keep, rlin)
    tag = hashlib.sha1(text.encode()).hexdigest()[:8]
    p = OUT / (f"{fet}_{rc}{'_mm' if mm else ''}{'' if rtc else '_kit'}{'_rn' if rnoise else ''}"
               f"{'' if rlin is None else f'_lin{rlin:g}'}_{tag}.spice")
    if not p.is_file():
        OUT.mkdir(parents=True, exist_ok=True)
        tmp = p.with_suffix(f".tmp{os.getpid()}_{threading.get_ident()}")
        tmp.write_text(text)
        tmp.replace(p)
    return p


def corner_file(corner: str, mm: bool = False, rtc: bool = True, rnoise: bool = False,
                keep: tuple = KEEP_FETS, rlin: float | None = None) -> Path:
    """`corner` is a library section name (tt ss ff sf fs hh ll hl lh) or a cross 'fet+rc' (ss+hh)."""
    if "+" in corner:
        fet, rc = corner.split("+")
    else:
        fet, rc = CORNERS[corner]
    return model_file(fet, rc, mm, rtc, rnoise, keep, rlin)
