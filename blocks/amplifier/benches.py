"""Benches of the chopper instrumentation amplifier: fill the decks in tb/, run them, measure.

Decks (tb/): chopped.spice (every chopped transient: gain, offset/CMRR Monte Carlo, PSRR, start-up,
supply current, transient noise) and noise.spice (static .noise).  Placeholders are filled here;
the simulator is called only through cpelab.spice.  Figures are measured from `wrdata` tables by
the functions at the end of this file (lock-in over whole periods, window means, Welch PSD).
"""
from __future__ import annotations

import re
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cpelab import bench, spice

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
T_RAMP = 5e-6            # power-up ramp of AVDD, IREF and the input common mode in every chopped bench
MAX_WORKERS = 3          # at most 3 simulators at once (CPELAB_JOBS lowers it further)
TIMEOUT_SCALE = 1.0      # every job's timeout times this (post-layout netlists: blocks.amplifier.postlayout)

# Where the chopping clocks come from (the one-line swap of issue 10):
#   "ideal": voltage sources (10 ns edges, 100 ns non-overlap), PHD* wired as below;
#   "block": the Release-4b clock block chop_clk (drawn 1.8 -> 3.3 V level shifters with their
#            non-overlap at transistor level, from the amplifier's AVDD; the divider as the replayed
#            waveform of its XSPICE fast model: blocks.clocks.fastmodel.replay_file);
#   "block-xspice": the same with the XSPICE divider in line (4-5x slower; the replay is checked
#            against it, tests/test_amp_clockpath.py).
CLOCK_SOURCE = "ideal"
BLOCK_SOURCES = ("block", "block-xspice")
# Which res_xhigh_po model the chopped benches use: True = the constant-value stand-in
# (blocks/amplifier/models.py; CI short form, ~3x faster), False = the kit's own expression model
# (long form, the signed-off figures).  tests/test_amp_models.py compares the two at tt 27 C.
LINEAR_R = True
MCLK_HZ = 1.28e6          # the clock block's master clock: 1.28 MHz / 2**7 = 10 kHz
DVDD = 1.8


# ----------------------------------------------------------------------------- netlists
def amp_netlist(sch: Path | None = None, out_dir: Path | None = None, lvs: bool = False) -> Path:
    """xschem netlist of the amplifier (regenerated when the schematic or symbol is newer)."""
    from cpelab.netlist import cached_netlist   # the shared xschem call (headless, kit rc)
    return cached_netlist(Path(sch) if sch else HERE / f"{design.CELL}.sch",
                          Path(out_dir) if out_dir else NETDIR, lvs=lvs)


def variant_netlist(tag: str, sizes: design.Sizes) -> Path:
    """Netlist of a modified amplifier (planted faults): schematic written and netlisted under build/."""
    d = spice.BUILD / "amplifier/variants" / tag
    sch, _ = design.write(d, sizes, note=f"variant {tag} (planted fault, not the block)")
    return amp_netlist(sch, d)


def element_netlist() -> Path:
    from cpelab import blocks   # the element (electrode stand-in), through the registry
    return blocks.get("element").netlist()


# ----------------------------------------------------------------------------- clocks
def _pulse(high_first: bool, td: float, tr: float, tnov: float, T: float, vdd: str) -> str:
    if high_first:   # phase-1 shape: high at t = 0, low for T/2 + tnov (edges outside), period T
        return f"PULSE({vdd} 0 {td + T / 2 - tnov / 2 - tr:.6g} {tr:g} {tr:g} {T / 2 + tnov:.6g} {T:g})"
    return f"PULSE(0 {vdd} {td + T / 2 + tnov / 2:.6g} {tr:g} {tr:g} {T / 2 - tnov - 2 * tr:.6g} {T:g})"


def _inv(pulse: str) -> str:
    a, b, rest = re.match(r"PULSE\((\S+) (\S+) (.*)\)", pulse).groups()
    return f"PULSE({b} {a} {rest})"


def ideal_clocks(mode: str = "normal", tnov: float = 100e-9, tedge: float = 10e-9, td: float = 0.0,
           T: float = T_CHOP, vdd: str = "{vdd}") -> str:
    """Clock sources.  PH1/PH2: non-overlapping by `tnov` (edges `tedge`).  Demodulator phases
    PHD1 = PH1, PHD2 = PH1B (complementary, make-before-break: the folded nodes CH2/CH3 switch are
    current nodes and must never float).  `mode` plants faults: 'quarter' delays the demodulator
    by T/4, 'inverted' swaps PHD1 and PHD2.  `td` holds every clock in phase 1 until td."""
    ph1 = _pulse(True, td, tedge, tnov, T, vdd)
    ph2 = _pulse(False, td, tedge, tnov, T, vdd)
    lines = [f"VP1 PH1 0 {ph1}", f"VP1B PH1B 0 {_inv(ph1)}", f"VP2 PH2 0 {ph2}", f"VP2B PH2B 0 {_inv(ph2)}",
             "* no clock domain: its DVDD probe (read as I(DVDD)) carries nothing",
             "VDDD vddd_none 0 dc 0"]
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


@contextmanager
def clock_source(src: str):
    """Run the benches inside with this CLOCK_SOURCE (jobs read it when they are built and run)."""
    global CLOCK_SOURCE
    if src not in ("ideal",) + BLOCK_SOURCES:
        raise ValueError(f"unknown clock source {src!r}")
    saved = CLOCK_SOURCE
    CLOCK_SOURCE = src
    try:
        yield
    finally:
        CLOCK_SOURCE = saved


def slow_factor() -> float:
    """Timeout factor: a chopped run with the clock block takes 15-40x one with ideal clocks."""
    return {"block": 4.0, "block-xspice": 40.0}.get(CLOCK_SOURCE, 1.0)


def clock_block_available() -> bool:
    return (spice.ROOT / "blocks/clocks/benches.py").is_file()


def block_clocks(mode: str = "normal", td: float = 0.0, vl: float = DVDD, t_stop: float | None = None,
                 inline: bool = False, running: float | None = None) -> str:
    """The clock block driving the switches: chop_clk (MCLK RSTB PH1 PH1B PH2 PH2B DVDD DVSS AVDD AVSS)
    from the bench's AVDD pin (after the package model) and its own DVDD source VDDD (1.8 V, also
    through 2 nH + 0.1 Ohm), MCLK 1.28 MHz 0/1.8 V; RSTB released at 0.6 us + td (held in reset,
    PH1 low / PH2 low, until then).  Demodulator: PHD1 = PH1, PHD1B = PH1B, PHD2 = PH1B,
    PHD2B = PH1 (make-before-break), wired by zero-volt sources so each pin has its own current
    probe; mode 'inverted' swaps them (planted fault).  'quarter' has no counterpart: a quarter-
    period delay does not exist in the block (the ideal clocks plant it).
    Unless `inline`, the divider is the replay of its XSPICE fast model up to t_stop (same MCLK and
    RSTB as below); MCLK and RSTB sources then stay at 0 V (their edges are in the recorded PH1/PH2).
    running=d (replay only): the divider is already out of reset at t = 0, `d` after a PH1 rising
    edge (fastmodel.replay_file), as the ideal clocks start in phase 1."""
    if not clock_block_available():
        raise spice.SimulationError("CLOCK_SOURCE 'block': blocks/clocks/benches.py is not in this tree "
                                    "(the clock block is not merged yet)")
    from blocks.clocks.benches import clock_includes   # noqa: import on demand (optional block)
    if mode not in ("normal", "inverted"):
        raise ValueError(f"clock mode {mode!r} is not possible with the clock block")
    tp = 1 / MCLK_HZ
    e = 0.5e-9
    a, bb = ("PH1", "PH1B") if mode == "normal" else ("PH1B", "PH1")
    if inline or t_stop is None:
        inc = clock_includes(fast=True, vl=vl)
        src = [f"VCLK MCLK 0 PULSE(0 {vl:g} 1u {e:g} {e:g} {tp / 2 - e:g} {tp:g})",
               f"VRST RSTB 0 PWL(0 0 {0.6e-6 + td:g} 0 {0.6e-6 + td + e:g} {vl:g})"]
    else:
        inc = clock_includes(fast=True, vl=vl, replay=dict(t_stop=t_stop * 1.001 + 1e-6, mclk_hz=MCLK_HZ,
                                                           t_mclk=1e-6, t_rst=0.6e-6 + td, e=e, running=running))
        when = (f"running: t = 0 is {running:g} s after a PH1 rising edge" if running is not None else
                f"MCLK 1.28 MHz from 1 us, RSTB released at {0.6e-6 + td:g} s")
        src = [f"* divider replayed ({when}: in its recorded PH1/PH2)", "VCLK MCLK 0 0", "VRST RSTB 0 0"]
    return "\n".join(inc + [
        "VDDD vddd 0 dc {:g}".format(vl), "LPDD vddd dvdd1 2n", "RPDD dvdd1 DVDD 0.1", *src,
        "XCLK MCLK RSTB PH1 PH1B PH2 PH2B DVDD AVSS AVDD AVSS chop_clk",
        f"VD1 PHD1 {a} 0", f"VD1B PHD1B {bb} 0", f"VD2 PHD2 {bb} 0", f"VD2B PHD2B {a} 0"])


def clocks(mode: str = "normal", tnov: float = 100e-9, tedge: float = 10e-9, td: float = 0.0,
           src: str | None = None, t_stop: float | None = None) -> str:
    """The $CLOCKS text of a chopped bench: ideal sources or the clock block (CLOCK_SOURCE)."""
    src = src or CLOCK_SOURCE
    if src == "ideal":
        return ideal_clocks(mode, tnov, tedge, td)
    if src in BLOCK_SOURCES:
        return block_clocks(mode, td, t_stop=t_stop, inline=src == "block-xspice")
    raise ValueError(f"unknown clock source {src!r}")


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
class Lazy:
    """A deck parameter computed when the deck is filled (cpelab.bench.Job.text calls str()), not
    when a bench is declared: the clock block's netlist, the element's netlist."""
    def __init__(self, fn, *args):
        self.fn, self.args = fn, args

    def __str__(self) -> str:
        return str(self.fn(*self.args))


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
    linear_r: bool | None = None           # None: LINEAR_R
    clk_src: str | None = None             # None: CLOCK_SOURCE
    model: Path | None = None              # an explicit model file (planted faults); None: models.model_file

    def params_all(self) -> dict:
        """Every placeholder of the deck except $MODELS."""
        p = {"TITLE": self.tag, "TEMP": f"{self.temp:g}", "VDD": f"{self.vdd:g}",
             "VCM": f"{VCM:g}", "TCHOP": f"{T_CHOP:g}", "TNOV": f"{self.tnov:g}",
             "TEDGE": f"{self.tedge:g}", "VDDSRC": f"pwl(0 0 {T_RAMP:g} {{vdd}})", "VDDRIP": "", "VSSSRC": "",
             "IREFSRC": f"pwl(0 0 {T_RAMP:g} 5u)", "VCMSRC": "dc {vcm}",
             "CMSRC": "", "DMP": "", "DMN": "", "OPTIONS": "", "SOURCE": source(self.src),
             "ELEMENTINC": Lazy(lambda: f".include {element_netlist()}") if self.src == "element" else "",
             "CLOCKS": Lazy(clocks, self.clk, self.tnov, self.tedge, self.clk_td, self.clk_src, run_tstop(self.run)),
             "RUN": self.run}
        if self.src == "element":
            # the element is a fractional-order (power-law) impedance: a power-up recharges the input
            # through it far slower than the 0.2 ms settling window (seeds 1-3, tt 27 C: outputs' common
            # mode still 1.143 V, offsets 285-1329 uV); its benches start from the operating point
            p.update(VDDSRC="dc {vdd}", IREFSRC="dc 5u")
        p.update(self.params)
        return p

    def to_job(self) -> bench.Job:
        """The house runner's Job (cpelab.bench): deck, filled parameters, the amplifier's model file."""
        return bench.Job(deck=TB / self.deck, tag=self.tag, params=self.params_all(), corner=self.corner,
                         mm=self.mm, dut=Path(self.amp) if self.amp else amp_netlist(), expect=self.expect,
                         timeout=self.timeout * TIMEOUT_SCALE,
                         model=self.model or models.model_file(self.corner, self.mm,
                                                 LINEAR_R if self.linear_r is None else self.linear_r,
                                                 clock_fets=(self.clk_src or CLOCK_SOURCE) in BLOCK_SOURCES), label=self.tag,
                         bench=Path(self.deck).stem, keep=models.FETS)

    def text(self) -> str:
        return self.to_job().text()


def run_tstop(run: str) -> float | None:
    """The longest `tran` stop time of a control text (the clock replay's length)."""
    stops = [float(m) for m in re.findall(r"^\s*tran\s+\S+\s+(\S+)", run, re.M)]
    return max(stops) if stops else None


def n_workers(n: int) -> int:
    """Parallel simulators: CPELAB_JOBS (the house default), never more than MAX_WORKERS."""
    return max(1, min(bench.workers_default(n), MAX_WORKERS))


def run_jobs(jobs: list[Job], root: Path = WORK, workers: int | None = None,
             times: dict | None = None, log=None, reuse: bool | None = None) -> list[Path]:
    """Run amplifier jobs with the house runner (cpelab.bench.run: parallel, timeouts, errors naming
    the deck, the tag, the amplifier netlist and the ngspice log).  `times[tag]` = wall seconds.
    reuse (default REUSE): a job whose work folder holds the identical deck text and every expected
    file is not run again (for the slow clock-block set; never used by the tests)."""
    amp_netlist()
    js = [j.to_job() for j in jobs]
    reuse = REUSE if reuse is None else reuse
    todo = list(range(len(js)))
    if reuse:
        def done(k):
            wd = Path(root) / js[k].tag
            deck = wd / f"{Path(js[k].deck).stem}.spice"
            return (deck.is_file() and deck.read_text() == js[k].text() and js[k].expect
                    and all((wd / e).is_file() for e in js[k].expect))
        todo = [k for k in todo if not done(k)]
    wds = bench.run([js[k] for k in todo], root=root, workers=workers or n_workers(len(todo) or 1),
                    log=log, times=times)
    out = [Path(root) / j.tag for j in js]
    for k, wd in zip(todo, wds):
        out[k] = wd
    return out


REUSE = False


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


VEC = "v(outp)-v(outn) v(sp)-v(sn) v(inp)-v(inn) i(VIP) i(VDDS) v(outp)+v(outn) v(cm) i(VDDD)"
COLS = ("vod", "vs", "vin", "iip", "idd", "voc", "vcm", "iddd")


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
            "idvdd_uA": -1e6 * wmean(t, d["iddd"], t0, t1),
            "zin_Mohm": abs(vi / ii) / 1e6 if abs(ii) > 0 else float("inf"),
            "vo_cm": wmean(t, d["voc"], t0, t1) / 2,
            "out_mean_V": ((wmean(t, d["voc"], t0, t1) + wmean(t, d["vod"], t0, t1)) / 2,
                           (wmean(t, d["voc"], t0, t1) - wmean(t, d["vod"], t0, t1)) / 2)}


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
