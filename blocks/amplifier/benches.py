"""Benches of the chopper instrumentation amplifier: fill the decks in tb/, run them, measure.

Decks (tb/): chopped.spice (every chopped transient: gain, offset/CMRR Monte Carlo, PSRR, start-up,
supply current, transient noise) and noise.spice (static .noise).  Placeholders are filled here;
the simulator is called only through cpelab.spice.  Figures are measured from `wrdata` tables by
the functions at the end of this file (lock-in over whole periods, window means, Welch PSD).
"""
from __future__ import annotations

import os
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cpelab import spice

from . import design, models

HERE = Path(__file__).resolve().parent
TB = HERE / "tb"
WORK = spice.BUILD / "amplifier/bench"
NETDIR = spice.BUILD / "amplifier/netlist"

F_CHOP = 10e3
T_CHOP = 1 / F_CHOP
F_SIG = 1e3
VCM = 1.2
GAIN_NOM = 100.0
T_SETTLE = 0.2e-3        # start of every measuring window (>= 40 closed-loop time constants of 5 us)
MAX_WORKERS = 3          # shared machine: at most 3 simulators at once


# ----------------------------------------------------------------------------- netlists
def amp_netlist(sch: Path | None = None, out_dir: Path | None = None) -> Path:
    """xschem netlist of the amplifier (regenerated when the schematic or symbol is newer)."""
    from cpelab.netlist import netlist_schematic   # the shared xschem call (headless, kit rc)
    sch = Path(sch) if sch else HERE / f"{design.CELL}.sch"
    out_dir = Path(out_dir) if out_dir else NETDIR
    target = out_dir / f"{design.CELL}.spice"
    srcs = [p for p in (sch, sch.with_suffix(".sym")) if p.is_file()]
    if target.is_file() and srcs and all(p.stat().st_mtime < target.stat().st_mtime for p in srcs) \
            and f"** sch_path: {sch.resolve()}" in target.read_text():
        return target
    return netlist_schematic(sch, out_dir, name=target.name)


def variant_netlist(tag: str, sizes: design.Sizes) -> Path:
    """Netlist of a modified amplifier (planted faults): schematic written and netlisted under build/."""
    d = spice.BUILD / "amplifier/variants" / tag
    sch, _ = design.write(d, sizes, note=f"variant {tag} (planted fault, not the block)")
    return amp_netlist(sch, d)


def element_netlist() -> Path:
    from cpelab.netlist import element_netlist as en   # the element (electrode stand-in)
    return en()


# ----------------------------------------------------------------------------- clocks
def _pulse(high_first: bool, td: float, tr: float, tnov: float, T: float, vdd: str) -> str:
    if high_first:   # phase-1 shape: high at t = 0, low for T/2 + tnov (edges outside), period T
        return f"PULSE({vdd} 0 {td + T / 2 - tnov / 2 - tr:.6g} {tr:g} {tr:g} {T / 2 + tnov:.6g} {T:g})"
    return f"PULSE(0 {vdd} {td + T / 2 + tnov / 2:.6g} {tr:g} {tr:g} {T / 2 - tnov - 2 * tr:.6g} {T:g})"


def _inv(pulse: str) -> str:
    a, b, rest = re.match(r"PULSE\((\S+) (\S+) (.*)\)", pulse).groups()
    return f"PULSE({b} {a} {rest})"


def clocks(mode: str = "normal", tnov: float = 100e-9, tedge: float = 10e-9, td: float = 0.0,
           T: float = T_CHOP, vdd: str = "{vdd}") -> str:
    """Clock sources.  PH1/PH2: non-overlapping by `tnov` (edges `tedge`).  Demodulator phases
    PHD1 = PH1, PHD2 = PH1B (complementary, make-before-break: the folded nodes CH2/CH3 switch are
    current nodes and must never float).  `mode` plants faults: 'quarter' delays the demodulator
    by T/4, 'inverted' swaps PHD1 and PHD2.  `td` holds every clock in phase 1 until td."""
    ph1 = _pulse(True, td, tedge, tnov, T, vdd)
    ph2 = _pulse(False, td, tedge, tnov, T, vdd)
    lines = [f"VP1 PH1 0 {ph1}", f"VP1B PH1B 0 {_inv(ph1)}", f"VP2 PH2 0 {ph2}", f"VP2B PH2B 0 {_inv(ph2)}"]
    if mode == "normal":
        d1 = ph1
    elif mode == "quarter":
        d1 = _pulse(True, td + T / 4, tedge, tnov, T, vdd)
    elif mode == "inverted":
        d1 = _inv(ph1)
    else:
        raise ValueError(f"unknown clock mode {mode!r}")
    lines += [f"VD1 PHD1 0 {d1}", f"VD1B PHD1B 0 {_inv(d1)}", f"VD2 PHD2 0 {_inv(d1)}", f"VD2B PHD2B 0 {d1}"]
    return "\n".join(lines)


def source(kind: str = "r1k") -> str:
    """Source impedance per input leg.  r1k: 1 kOhm differential (500 Ohm per leg).  element: one
    element (electrode stand-in) in each leg, IN towards the amplifier, RET and VB (0 V bulk bias)
    on the source, deep n-well at the bench's 3.3 V."""
    if kind == "r1k":
        return "RSP sp INP 500\nRSN sn INN 500"
    if kind == "element":
        return ("VDNW dnw 0 dc 3.3\nXEP INP sp sp dnw cpe_element\nXEN INN sn sn dnw cpe_element")
    raise ValueError(f"unknown source {kind!r}")


# ----------------------------------------------------------------------------- jobs
@dataclass
class Job:
    tag: str
    run: str                               # the control-block body
    expect: tuple = ()
    deck: str = "chopped.spice"
    corner: str = "tt"
    mm: bool = False
    temp: float = 27.0
    vdd: float = 3.3
    src: str = "r1k"
    clk: str = "normal"
    clk_td: float = 0.0
    tnov: float = 100e-9
    tedge: float = 10e-9
    amp: Path | None = None
    params: dict = field(default_factory=dict)
    timeout: float = 600
    linear_r: bool = True

    def text(self) -> str:
        src = TB / self.deck
        if not src.is_file():
            raise spice.SimulationError(f"bench deck not found: {src}")
        p = {"TITLE": self.tag, "MODELS": models.model_file(self.corner, self.mm, self.linear_r),
             "AMP": self.amp or amp_netlist(), "TEMP": f"{self.temp:g}", "VDD": f"{self.vdd:g}",
             "VCM": f"{VCM:g}", "TCHOP": f"{T_CHOP:g}", "TNOV": f"{self.tnov:g}",
             "TEDGE": f"{self.tedge:g}", "VDDSRC": "dc {vdd}", "VSSSRC": "", "IREFSRC": "dc 5u",
             "CMSRC": "", "DMP": "", "DMN": "", "OPTIONS": "", "SOURCE": source(self.src),
             "ELEMENTINC": f".include {element_netlist()}" if self.src == "element" else "",
             "CLOCKS": clocks(self.clk, self.tnov, self.tedge, self.clk_td), "RUN": self.run}
        p.update(self.params)
        t = src.read_text()
        for k in sorted(p, key=len, reverse=True):
            t = t.replace(f"${k}", str(p[k]))
        left = re.findall(r"\$[A-Z][A-Z_0-9]*", t.replace("$PDK_ROOT", ""))
        if left:
            raise spice.SimulationError(f"{src.name}: placeholders not filled: {sorted(set(left))}")
        return t


def run_jobs(jobs: list[Job], root: Path = WORK, workers: int | None = None,
             times: dict | None = None) -> list[Path]:
    """Run jobs in parallel (at most MAX_WORKERS).  A failure raises SimulationError naming the
    bench, its tag, the amplifier netlist and the ngspice log.  `times[tag]` = wall seconds."""
    amp_netlist()
    texts = [(j, j.text()) for j in jobs]

    def one(pair):
        job, text = pair
        t0 = time.monotonic()
        try:
            wd = spice.run(text, name=f"{Path(job.deck).stem}.spice", workdir=root / job.tag,
                           timeout=job.timeout, expect=job.expect)
        except spice.SimulationError as exc:
            raise spice.SimulationError(f"amplifier bench {job.deck} [{job.tag}] on "
                                        f"{job.amp or amp_netlist()}: {exc}") from None
        if times is not None:
            times[job.tag] = time.monotonic() - t0
        return wd

    workers = workers or max(1, min(len(texts), MAX_WORKERS, os.cpu_count() or 1))
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(one, texts))


def tran(tstop: float, out: str, vectors: str, maxstep: float = 200e-9, seeds: list[int] | None = None) -> str:
    """Control text: one transient (or one per seed: setseed, reset, tran - the pattern that
    reproduced mismatch draws run to run, kit-notes)."""
    body = f"tran 50n {tstop:g} 0 {maxstep:g}\nwrdata {out} {vectors}"
    if not seeds:
        return body
    lines = []
    for s in seeds:
        lines += [f"setseed {s}", "reset", f"tran 50n {tstop:g} 0 {maxstep:g}",
                  f"wrdata {out.replace('.dat', f'_{s}.dat')} {vectors}", "destroy all"]
    return "\n".join(lines)


VEC = "v(outp)-v(outn) v(sp)-v(sn) v(inp)-v(inn) i(VIP) i(VDDS) v(outp)+v(outn) v(cm)"
COLS = ("vod", "vs", "vin", "iip", "idd", "voc", "vcm")


def read(path: Path, tstop: float | None = None) -> dict:
    """A transient table; with `tstop`, a run that stopped early (ngspice aborts a transient that
    does not converge but still writes what it has) is an error naming the file."""
    d = spice.read_table(path)
    if tstop is not None and d[-1, 0] < tstop * (1 - 1e-6):
        raise spice.SimulationError(f"{path}: the transient stopped at {d[-1, 0] * 1e3:.4f} ms of "
                                    f"{tstop * 1e3:.4f} ms (did not converge; see ngspice.log beside it)")
    if d.shape[1] < 2 * len(COLS):
        raise spice.SimulationError(f"{path}: expected {len(COLS)} vectors, found {d.shape[1] // 2}")
    out = {"t": d[:, 0]}
    for i, c in enumerate(COLS):
        out[c] = d[:, 2 * i + 1]
    return out


# ----------------------------------------------------------------------------- measures
def window(t, t0, t1):
    return (t >= t0 - 1e-12) & (t <= t1 + 1e-12)


def wmean(t, v, t0, t1) -> float:
    m = window(t, t0, t1)
    return float(np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0]))


def lockin(t, v, f, t0, t1) -> complex:
    """Complex amplitude of the f component over [t0, t1] (a whole number of periods)."""
    m = window(t, t0, t1)
    tt, vv = t[m], v[m]
    w = 2 * np.pi * f
    return complex(2 * np.trapezoid(vv * np.exp(-1j * w * tt), tt) / (tt[-1] - tt[0]))


def gain_figures(d: dict, t0=T_SETTLE, t1=T_SETTLE + 1e-3) -> dict:
    """Gain run: differential sine at 1 kHz.  Input-referred offset uses the measured gain."""
    t = d["t"]
    vs = lockin(t, d["vs"], F_SIG, t0, t1)
    vo = lockin(t, d["vod"], F_SIG, t0, t1)
    vi = lockin(t, d["vin"], F_SIG, t0, t1)
    ii = lockin(t, d["iip"], F_SIG, t0, t1)
    g = abs(vo) / abs(vs)
    return {"gain": g, "gain_err_pct": 100 * (g / GAIN_NOM - 1),
            "offset_uV": 1e6 * wmean(t, d["vod"], t0, t1) / g,
            "ripple_mV": 1e3 * abs(lockin(t, d["vod"], F_CHOP, t0, t1)),
            "idd_uA": -1e6 * wmean(t, d["idd"], t0, t1),
            "zin_Mohm": abs(vi / ii) / 1e6 if abs(ii) > 0 else float("inf"),
            "vo_cm": wmean(t, d["voc"], t0, t1) / 2}


def cm_figures(d: dict, vcm_amp: float, t0=T_SETTLE, t1=T_SETTLE + 1e-3, f=F_SIG) -> dict:
    """Zero differential input, common-mode sine: offset (window mean) and CMRR (nominal gain)."""
    t = d["t"]
    acm = abs(lockin(t, d["vod"], f, t0, t1)) / vcm_amp
    # an amplifier whose outputs sit at a rail together (positive feedback, a stuck state) shows no
    # differential offset at all: the output common mode must follow the input common mode
    vo_cm = wmean(t, d["voc"], t0, t1) / 2
    stuck = abs(vo_cm - VCM) > 0.1
    return {"offset_uV": float("inf") if stuck else 1e6 * wmean(t, d["vod"], t0, t1) / GAIN_NOM,
            "vo_cm": vo_cm, "stuck": stuck,
            "cmrr_dB": float(20 * np.log10(GAIN_NOM / max(acm, 1e-15))),
            "ripple_mV": 1e3 * abs(lockin(t, d["vod"], F_CHOP, t0, t1)),
            "idd_uA": -1e6 * wmean(t, d["idd"], t0, t1)}


def supply_figures(d: dict, amp: float, t0=T_SETTLE, t1=T_SETTLE + 1e-3) -> dict:
    t = d["t"]
    a = abs(lockin(t, d["vod"], F_SIG, t0, t1)) / GAIN_NOM / amp
    return {"psrr_dB": -20 * np.log10(max(a, 1e-15)), "in_ref_uV": 1e6 * a * amp}


def mc_stat(values) -> dict:
    v = np.asarray(values, float)
    if not np.all(np.isfinite(v)):      # a stuck run: no offset figure exists
        return {"n": len(v), "mean": float("inf"), "sigma": float("inf"), "mean_abs_3s": float("inf"),
                "worst": float("inf")}
    return {"n": len(v), "mean": float(v.mean()), "sigma": float(v.std(ddof=1)) if len(v) > 1 else 0.0,
            "mean_abs_3s": float(abs(v.mean()) + 3 * (v.std(ddof=1) if len(v) > 1 else 0.0)),
            "worst": float(v[np.argmax(np.abs(v))])}


def settle_time(t, v, final, tol, t_from=0.0) -> float:
    """Time after t_from from which |v - final| stays within tol (inf if never)."""
    bad = np.nonzero((t >= t_from) & (np.abs(v - final) > tol))[0]
    if len(bad) == 0:
        return 0.0
    i = bad[-1]
    if i >= len(t) - 1:
        return float("inf")
    return float(t[i + 1] - t_from)
