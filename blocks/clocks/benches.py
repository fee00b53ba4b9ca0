"""Benches of the chopper clock path (ngspice decks built here, run by cpelab.spice).

  ls_bench        one ls_1v8_3v3 driven by a 1.8 V pulse: delays, 10-90 % edges into the switch
                  load, OUT/OUTB skew, static current in both states, charge per cycle; `wn`
                  overrides the pull-down width (the planted fault).
  powerup_bench   chop_clk held in reset (MCLK low, RSTB low), one supply ramped after the other:
                  PH1/PH2 must stay low, PH1B/PH2B high, and no static current after.
  clock_bench     chop_clk from MCLK to the 3.3 V phases, transistor level (hd cells from the kit
                  SPICE, max step 1 ns) or with the XSPICE fast divider (`fast=True`): edges of
                  every phase are counted and timed; frequency, duty, duty error, non-overlap,
                  clock-domain supply current.
  compare_fast    the same window at transistor level and with the fast model: edge counts and
                  edge times must agree (licenses the fast model for system benches).

Conditions: Cond(corner, temp, DVDD, AVDD).  SHORT = tt 27 C 1.8/3.3 V plus the two extremes:
ss -40 C 1.62/3.6 V (slowest pull-down against the strongest latch: where an undersized shifter
stops flipping) and ff 85 C 1.98/3.0 V (leakage, weakest output swing).  LONG = tt ss ff sf fs x
-40/27/85 C x DVDD 1.62/1.8/1.98 x AVDD 3.0/3.3/3.6.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cpelab.bench import Bench
from cpelab.bench import run as run_bench
from cpelab.spice import BUILD, SimulationError, read_table, run, run_many
from cpelab.waves import after as _after, crossings

from . import fastmodel, models, netlist, synth

HERE = Path(__file__).resolve().parent
OUT = BUILD / "clocks/benches"
MCLK_HZ = 1.28e6
STAGES = 7
F_CHOP = MCLK_HZ / 2 ** STAGES
LOAD = 0.5e-12          # per 3.3 V output pin until the 4a switch capacitance is measured
LOAD_HEAVY = 2e-12
T_MCLK_EDGE = 0.5e-9    # 0-100 % ramp of the MCLK / RSTB sources
TMAX_HD = 1e-9          # max step for hd cells at transistor level (kit-notes; >= 5 ns missed toggles)
TMAX_FAST = 2e-9        # max step with the XSPICE divider (only the shifters are analog; checked by
                        # tests/test_clocks_divider.py against the transistor-level path)
TIMEOUT_CLOCK = 1800


@dataclass(frozen=True)
class Cond:
    corner: str = "tt"
    temp: float = 27.0
    vl: float = 1.8
    vh: float = 3.3

    @property
    def label(self) -> str:
        return f"{self.corner}_{self.temp:g}C_{self.vl:g}V_{self.vh:g}V".replace("-", "m")

    def __str__(self) -> str:
        return f"{self.corner} {self.temp:g} C, DVDD {self.vl:g} V, AVDD {self.vh:g} V"


NOMINAL = Cond("tt", 27, 1.8, 3.3)
SLOW = Cond("ss", -40, 1.62, 3.6)
FAST = Cond("ff", 85, 1.98, 3.0)
SHORT = (NOMINAL, SLOW, FAST)
LONG = tuple(Cond(c, t, vl, vh) for c, t, vl, vh in itertools.product(
    models.CORNERS, (-40, 27, 85), (1.62, 1.8, 1.98), (3.0, 3.3, 3.6)))


def _head(cond: Cond, title: str) -> list[str]:
    return [f"* {title}; {cond}", f'.include "{models.model_file(cond.corner)}"', f".temp {cond.temp:g}"]


# ---------------------------------------------------------------- crossings
# ---------------------------------------------------------------- level shifter alone
def ls_netlist_text(wn: float | None = None) -> str:
    text = netlist.netlist("ls_1v8_3v3").read_text()
    if wn is not None:      # planted fault: resize MN1/MN2 (the pull-downs)
        new, n = re.subn(r"^(XMN[12] .*?\sW=)[0-9.]+", lambda m: f"{m.group(1)}{wn:g}", text, flags=re.M)
        if n != 2:
            raise SimulationError("ls_1v8_3v3 netlist: pull-downs XMN1/XMN2 not found for the fault")
        text = new
    return text


def ls_dut(wn: float | None = None) -> Path:
    """The shifter's netlist for $DUT (with `wn` the planted undersized pull-downs)."""
    if wn is None:
        return netlist.netlist("ls_1v8_3v3")
    p = OUT / f"fault_wn{wn:g}" / "ls_1v8_3v3.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(ls_netlist_text(wn))
    return p


def cond_tuple(c: Cond) -> tuple:
    """A Cond as a bench-runner condition: (corner, temp, {supplies})."""
    return (c.corner, c.temp, {"VL": c.vl, "VH": c.vh})


def _cond_of(t: tuple) -> Cond:
    return Cond(t[0], t[1], t[2]["VL"], t[2]["VH"])


def _ls_measure_bench(bench: Bench, wds: list) -> list[dict]:
    return [ls_measure(read_table(Path(wd) / "ls.txt"), _cond_of(c)) for c, wd in zip(bench.conditions, wds)]


LS = Bench(name="ls", deck=HERE / "tb/ls.spice", params={"CLOAD": LOAD}, conditions=(cond_tuple(NOMINAL),),
           expect=("ls.txt",), timeout=120, keep=models.KEEP, rtc=False,
           measure=_ls_measure_bench, dut=ls_dut, rows=("clk_ls_static", "clk_edge"),
           doc="one ls_1v8_3v3 driven by a 1.8 V pulse: delays, edges, skew, static current, charge")


def ls_jobs(conds, cload: float = LOAD, wn: float | None = None, full_lib: bool = False):
    b = LS.with_(params={"CLOAD": cload}, conditions=tuple(cond_tuple(c) for c in conds))
    js = b.jobs(dut=ls_dut(wn), tag=f"{cload * 1e12:g}pF{'' if wn is None else f'_wn{wn:g}'}_")
    for j in js:
        j.full_lib = full_lib
        if full_lib:
            j.tag += "_fulllib"
    return b, js


def ls_measure(tab: np.ndarray, cond: Cond) -> dict:
    t, vin, out, outb, ih, il = (tab[:, i] for i in range(6))
    vl, vh = cond.vl, cond.vh
    tin_r, tin_f = 1.1e-6 + 0.1e-9, 1.6e-6 + 0.1e-9      # second cycle: steady state
    r = {"cond": str(cond)}
    o_r = _after(crossings(t, out, vh / 2, True), tin_r)
    o_f = _after(crossings(t, out, vh / 2, False), tin_f)
    ob_f = _after(crossings(t, outb, vh / 2, False), tin_r)
    ob_r = _after(crossings(t, outb, vh / 2, True), tin_f)
    ok = all(x is not None and x - t0 < 100e-9 for x, t0 in
             ((o_r, tin_r), (o_f, tin_f), (ob_f, tin_r), (ob_r, tin_f)))
    r["flips"] = bool(ok)
    if ok:
        r["t_pd_rise_ns"] = (o_r - tin_r) * 1e9
        r["t_pd_fall_ns"] = (o_f - tin_f) * 1e9
        r["skew_out_outb_ns"] = max(abs(o_r - ob_f), abs(o_f - ob_r)) * 1e9
        e10 = lambda v, rising, t0: _after(crossings(t, v, (0.1 if rising else 0.9) * vh, rising), t0)
        e90 = lambda v, rising, t0: _after(crossings(t, v, (0.9 if rising else 0.1) * vh, rising), t0)
        r["t_rise_ns"] = max((e90(out, True, tin_r) - e10(out, True, tin_r)),
                             (e90(outb, True, tin_f) - e10(outb, True, tin_f))) * 1e9
        r["t_fall_ns"] = max((e90(out, False, tin_f) - e10(out, False, tin_f)),
                             (e90(outb, False, tin_r) - e10(outb, False, tin_r))) * 1e9
    win = lambda a, b: (t >= a) & (t <= b)
    # static: last 100 ns of each half period (edges long settled); the source current is negative
    hi, lo = win(1.5e-6, 1.6e-6), win(2.0e-6, 2.1e-6)
    r["i_static_avdd_nA"] = max(-ih[hi].mean(), -ih[lo].mean()) * 1e9
    r["i_static_dvdd_nA"] = max(-il[hi].mean(), -il[lo].mean()) * 1e9
    cyc = win(1.0e-6, 2.0e-6)
    r["q_cycle_avdd_pC"] = -np.trapezoid(ih[cyc], t[cyc]) * 1e12
    r["q_cycle_dvdd_pC"] = -np.trapezoid(il[cyc], t[cyc]) * 1e12
    r["out_high_V"] = float(out[win(1.5e-6, 1.6e-6)].min())
    r["out_low_V"] = float(out[win(2.0e-6, 2.1e-6)].max())
    return r


def ls_many(conds, cload: float = LOAD, wn: float | None = None, workers: int = 2) -> list[dict]:
    """The `ls` bench over conditions (cpelab.bench runner)."""
    b, js = ls_jobs(conds, cload, wn)
    return b.measure(b, run_bench(js, workers=workers))


def ls_bench(cond: Cond = NOMINAL, cload: float = LOAD, wn: float | None = None) -> dict:
    return ls_many([cond], cload, wn, workers=1)[0]


# ---------------------------------------------------------------- chop_clk decks
def _clock_includes(stages: int, fast: bool, vl: float, tcq: float | None = None) -> list[str]:
    hd = synth.hd_spice()
    div = (fastmodel.fast_file(stages, vl, tcq if tcq is not None else fastmodel.TCQ) if fast
           else synth.divider_spice(stages))
    return ([] if fast else [f'.include "{hd}"']) + [f'.include "{div}"',
                                                      f'.include "{netlist.netlist("chop_clk")}"']


def clock_includes(fast: bool = True, vl: float = 1.8, replay: dict | None = None) -> list[str]:
    """Include lines that define `chop_clk MCLK RSTB PH1 PH1B PH2 PH2B DVDD DVSS AVDD AVSS` for
    another block's bench (the amplifier's): fast=True uses the XSPICE divider (validated against the
    transistor-level path, tests/test_clocks_divider.py), fast=False the hd cells at transistor level
    (then the bench needs a 1 ns maximum step).  `replay` (keyword arguments of
    fastmodel.replay_file: t_stop, t_rst, ...): the XSPICE divider's recorded PH1/PH2 waveform instead
    of the divider in line (same waveform, no digital events in the analog run; the level shifters
    and everything after them stay at transistor level).  Models: the bench's own FET corner section."""
    if replay is not None:
        return [f'.include "{fastmodel.replay_file(vl=vl, **replay)}"',
                f'.include "{netlist.netlist("chop_clk")}"']
    return _clock_includes(STAGES, fast, vl)


def _loads(cload: float) -> list[str]:
    return [f"CL{p} {p} 0 {cload:g}" for p in ("PH1", "PH1B", "PH2", "PH2B")]


def _without_powerup_caps() -> Path:
    """Planted fault: chop_clk whose shifters lack MCA/MCB (the power-up state capacitors)."""
    src = netlist.netlist("chop_clk")
    text, n = re.subn(r"^XMC[AB] .*\n(\+.*\n)*", "", src.read_text(), flags=re.M)
    if n != 2:
        raise SimulationError(f"{src}: power-up capacitors XMCA/XMCB not found")
    p = OUT / "fault_nocap" / "chop_clk.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


def powerup_deck(cond: Cond, first: str, ramp: float = 10e-6, cload: float = LOAD,
                 drop_caps: bool = False) -> str:
    """`first` = 'avdd' or 'dvdd'; MCLK and RSTB low throughout (held in reset).
    `drop_caps` removes the shifters' power-up capacitors (planted fault)."""
    vl, vh = cond.vl, cond.vh
    t1, t2 = 2e-6, 2e-6 + ramp + 5e-6
    tend = t2 + ramp + 12e-6
    pwl = lambda t0, v: f"PWL(0 0 {t0:g} 0 {t0 + ramp:g} {v:g})"
    a, d = (t1, t2) if first == "avdd" else (t2, t1)
    inc = _clock_includes(STAGES, False, vl)
    if drop_caps:
        inc = [ln.replace(str(netlist.netlist("chop_clk")), str(_without_powerup_caps())) for ln in inc]
    return "\n".join(_head(cond, f"chop_clk power-up, {first} first") + inc + [
        f"VDV DVDD 0 {pwl(d, vl)}", f"VAV AVDD 0 {pwl(a, vh)}", "VCLK MCLK 0 0", "VRST RSTB 0 0",
        "X1 MCLK RSTB PH1 PH1B PH2 PH2B DVDD 0 AVDD 0 chop_clk", *_loads(cload), ".option method=gear",
        ".control", "set wr_singlescale", f"tran 10n {tend:g} 0 50n",
        "wrdata pu.txt v(DVDD) v(AVDD) v(PH1) v(PH1B) v(PH2) v(PH2B) i(VDV) i(VAV)", ".endc", ".end"])


def powerup_bench(cond: Cond = NOMINAL, first: str = "avdd", ramp: float = 10e-6, drop_caps: bool = False) -> dict:
    wd = OUT / f"pu_{first}_{cond.label}_{ramp * 1e6:g}us{'_nocap' if drop_caps else ''}"
    run(powerup_deck(cond, first, ramp, drop_caps=drop_caps), name="powerup", workdir=wd, timeout=300,
        expect=("pu.txt",))
    return powerup_measure(read_table(wd / "pu.txt"), cond, first)


def powerup_measure(tab: np.ndarray, cond: Cond, first: str) -> dict:
    t, dv, av, p1, p1b, p2, p2b, idv, iav = (tab[:, i] for i in range(9))
    vh = cond.vh
    both = np.where((dv > 0.99 * cond.vl) & (av > 0.99 * vh))[0]
    if not both.size:
        raise SimulationError("power-up bench: supplies never both reached 99 %")
    tb = t[both[0]]
    after = t > tb + 5e-6
    r = {"cond": str(cond), "first": first,
         "ph_max_V": float(max(p1.max(), p2.max())),            # during and after the ramps
         "phb_min_after_V": float(min(p1b[after].min(), p2b[after].min())),
         "i_static_avdd_nA": float(-iav[after].mean() * 1e9),
         "i_static_dvdd_nA": float(-idv[after].mean() * 1e9)}
    r["defined"] = bool(r["ph_max_V"] < 0.1 * vh and r["phb_min_after_V"] > 0.9 * vh)
    return r


def clock_deck(cond: Cond, *, fast: bool = False, stages: int = STAGES, t_stop: float | None = None,
               cload: float = LOAD, mclk_hz: float = MCLK_HZ, tcq: float | None = None,
               replay: bool = False) -> str:
    """replay: the fast divider's recorded PH1/PH2 (fastmodel.replay_file, same MCLK/RSTB) in place of
    the divider; MCLK stays in the deck so that its edges are counted as in the other runs."""
    vl, vh = cond.vl, cond.vh
    tp = 1 / mclk_hz
    t_stop = t_stop or (1e-6 + (2 ** stages + 3) * tp)
    e = T_MCLK_EDGE
    if replay:
        inc = [f'.include "{fastmodel.replay_file(t_stop=t_stop, vl=vl, mclk_hz=mclk_hz, t_mclk=1e-6, t_rst=0.6e-6, e=e, stages=stages, tcq=fastmodel.TCQ if tcq is None else tcq)}"',
               f'.include "{netlist.netlist("chop_clk")}"']
    else:
        inc = _clock_includes(stages, fast, vl, tcq)
    return "\n".join(_head(cond, f"chop_clk {'replayed fast divider' if replay else 'fast divider' if fast else 'transistor level'}, N={stages}")
                     + inc + [
        f"VDV DVDD 0 {vl:g}", f"VAV AVDD 0 {vh:g}",
        f"VCLK MCLK 0 PULSE(0 {vl:g} 1u {e:g} {e:g} {tp / 2 - e:g} {tp:g})",
        f"VRST RSTB 0 PWL(0 0 0.6u 0 {0.6e-6 + e:g} {vl:g})",
        "X1 MCLK RSTB PH1 PH1B PH2 PH2B DVDD 0 AVDD 0 chop_clk", *_loads(cload),
        ".control", "set wr_singlescale", f"tran 1n {t_stop:g} 0 {TMAX_FAST if fast or replay else TMAX_HD:g}",
        "wrdata clk.txt v(MCLK) v(X1.P1L) v(X1.P2L) v(PH1) v(PH1B) v(PH2) v(PH2B) i(VDV) i(VAV) i(VCLK)",
        ".endc", ".end"])


def clock_measure(tab: np.ndarray, cond: Cond, stages: int = STAGES, mclk_hz: float = MCLK_HZ) -> dict:
    t, mclk, p1l, p2l, p1, p1b, p2, p2b, idv, iav, iclk = (tab[:, i] for i in range(11))
    vl, vh = cond.vl, cond.vh
    ed = {}
    for name, v, top in (("MCLK", mclk, vl), ("P1L", p1l, vl), ("P2L", p2l, vl), ("PH1", p1, vh),
                         ("PH1B", p1b, vh), ("PH2", p2, vh), ("PH2B", p2b, vh)):
        ed[name] = (crossings(t, v, top / 2, True), crossings(t, v, top / 2, False))
    r = {"cond": str(cond), "stages": stages, "t_stop_us": float(t[-1] * 1e6),
         "edges": {k: [len(a), len(b)] for k, (a, b) in ed.items()}}
    tp = 1 / mclk_hz
    n_clk = len(ed["MCLK"][0])
    r["mclk_rising"] = n_clk
    # expected PH1 rises: at MCLK rising edges 2, 2 + 2**N, ...  (cnt = 1 registered one cycle later)
    r["ph1_rises_expected"] = len(range(2, n_clk + 1, 2 ** stages))
    r1, f1 = ed["PH1"]
    r2, f2 = ed["PH2"]
    lo1, lo2 = lambda x: crossings(t, p1, 0.1 * vh, x), lambda x: crossings(t, p2, 0.1 * vh, x)
    if len(r1) >= 2:
        r["f_chop_Hz"] = float(1 / np.diff(r1).mean())
    if len(r1) >= 1 and len(f1) >= 1 and f1[0] > r1[0]:
        r["t_ph1_high_us"] = float((f1[0] - r1[0]) * 1e6)
    if len(r2) >= 1 and len(f2) >= 1 and f2[0] > r2[0]:
        r["t_ph2_high_us"] = float((f2[0] - r2[0]) * 1e6)
    if "f_chop_Hz" in r and "t_ph1_high_us" in r and "t_ph2_high_us" in r:
        tc = 1e6 / r["f_chop_Hz"]
        r["duty_ph1_pct"] = 100 * r["t_ph1_high_us"] / tc
        r["duty_ph2_pct"] = 100 * r["t_ph2_high_us"] / tc
        r["duty_error_pct"] = 100 * (r["t_ph1_high_us"] - r["t_ph2_high_us"]) / tc
    # non-overlap: a phase below 10 % of AVDD until the other rises through 10 %
    gaps = []
    for fall, rise in ((lo1(False), lo2(True)), (lo2(False), lo1(True))):
        for tf in fall:
            tr = _after(rise, tf)
            if tr is not None:
                gaps.append(tr - tf)
    both_high = np.any((p1 > 0.1 * vh) & (p2 > 0.1 * vh))
    r["overlap"] = bool(both_high)
    if gaps:
        r["nonoverlap_min_ns"] = float(min(gaps) * 1e9)
    if len(r1):
        clk_before = ed["MCLK"][0][ed["MCLK"][0] < r1[0]]
        r["t_mclk_to_ph1_ns"] = float((r1[0] - clk_before[-1]) * 1e9) if clk_before.size else None
        r["t_mclk_to_p1l_ns"] = float((_after(ed["P1L"][0], clk_before[-1]) - clk_before[-1]) * 1e9) \
            if clk_before.size and _after(ed["P1L"][0], clk_before[-1]) else None
    # supply current over whole chop periods after reset (or over the whole window when shorter)
    t0 = ed["MCLK"][0][0] if n_clk else 1e-6
    n_per = (n_clk - 1) // 2 ** stages
    t1 = t0 + (n_per * 2 ** stages if n_per else (n_clk - 1)) * tp
    w = (t >= t0) & (t <= t1)
    if w.sum() > 2 and t1 > t0:
        r["i_dvdd_uA"] = float(-np.trapezoid(idv[w], t[w]) / (t1 - t0) * 1e6)
        r["i_avdd_uA"] = float(-np.trapezoid(iav[w], t[w]) / (t1 - t0) * 1e6)
        # charge the MCLK source delivers into the divider's clock pins on each rising edge (what a
        # DVDD pad buffer would draw): net charge over the high half of each master period, so that
        # the integrator's ringing on the source current cancels
        q = 0.0
        for te in ed["MCLK"][0][(ed["MCLK"][0] >= t0) & (ed["MCLK"][0] < t1)]:
            h = (t >= te - 2e-9) & (t <= te + tp / 2 - 2e-9)
            q += -np.trapezoid(iclk[h], t[h])
        r["i_mclk_uA"] = float(q / (t1 - t0) * 1e6)
        r["i_window"] = "whole chop periods" if n_per else f"{n_clk - 1} master periods"
    r["ph1_rises"], r["ph2_rises"] = int(len(r1)), int(len(r2))
    r["_edges"] = {k: [a.tolist(), b.tolist()] for k, (a, b) in ed.items()}
    return r


def clock_remeasure(cond: Cond = NOMINAL, stages: int = STAGES, cload: float = LOAD) -> dict | None:
    """Measure a finished transistor-level run again from its table (None if there is none)."""
    f = OUT / f"clk_tr_N{stages}_{cond.label}_{cload * 1e12:g}pF" / "clk.txt"
    return clock_measure(read_table(f), cond, stages) if f.is_file() else None


def clock_bench(cond: Cond = NOMINAL, *, fast: bool = False, stages: int = STAGES, t_stop: float | None = None,
                cload: float = LOAD, tcq: float | None = None, tag: str = "", replay: bool = False) -> dict:
    tag = tag or ("" if tcq is None else f"_tcq{tcq * 1e9:g}")
    kind = "replay" if replay else "fast" if fast else "tr"
    wd = OUT / f"clk_{kind}_N{stages}_{cond.label}_{cload * 1e12:g}pF{tag}"
    run(clock_deck(cond, fast=fast, stages=stages, t_stop=t_stop, cload=cload, tcq=tcq, replay=replay), name="clock",
        workdir=wd, timeout=TIMEOUT_CLOCK, expect=("clk.txt",))
    return clock_measure(read_table(wd / "clk.txt"), cond, stages)


def check_frequency(r: dict, f_expected: float = F_CHOP, tol: float = 1e-3,
                    stages: int = STAGES) -> tuple[bool, str]:
    """Frequency check against the design's ratio 2**stages (not the ratio of the netlist under
    test): PH1 rising edges as many as MCLK / 2**stages predicts, and f_chop within tol."""
    expected = len(range(2, r["mclk_rising"] + 1, 2 ** stages))
    if r["ph1_rises"] != expected:
        return False, (f"PH1 rose {r['ph1_rises']} times in {r['mclk_rising']} MCLK periods, "
                       f"a divide-by-{2 ** stages} gives {expected}")
    f = r.get("f_chop_Hz")
    if f is None:
        return False, "fewer than two PH1 rising edges: no frequency"
    if abs(f / f_expected - 1) > tol:
        return False, f"f_chop {f:.6g} Hz, expected {f_expected:.6g} Hz +- {tol:.1%}"
    return True, f"f_chop {f:.6g} Hz ({r['ph1_rises']} PH1 rises in {r['mclk_rising']} MCLK periods)"


def compare_fast(cond: Cond = NOMINAL, stages: int = 3, periods: float = 2.5, tol_ns: float = 0.5,
                 workers: int = 2) -> dict:
    """Transistor-level and fast-model chop_clk over the same window: edges and timing compared."""
    t_stop = 1e-6 + (periods * 2 ** stages + 2) / MCLK_HZ
    jobs, dirs = [], []
    for fast in (False, True):
        wd = OUT / f"cmp_{'fast' if fast else 'tr'}_N{stages}_{cond.label}"
        jobs.append(dict(deck=clock_deck(cond, fast=fast, stages=stages, t_stop=t_stop), name="compare",
                         workdir=wd, timeout=TIMEOUT_CLOCK, expect=("clk.txt",)))
        dirs.append(wd)
    run_many(jobs, workers=workers)
    tr, fa = (clock_measure(read_table(d / "clk.txt"), cond, stages) for d in dirs)
    return {"cond": str(cond), "stages": stages, "transistor": tr, "fast": fa,
            **compare_runs(tr, fa, tol_ns)}


def compare_runs(tr: dict, fa: dict, tol_ns: float = 0.5) -> dict:
    """Edge counts of PH1/PH1B/PH2/PH2B equal and every edge time within tol_ns."""
    worst, equal = 0.0, True
    for k in ("PH1", "PH1B", "PH2", "PH2B"):
        for x, y in zip(tr["_edges"][k], fa["_edges"][k]):
            if len(x) != len(y):
                equal = False
            elif x:
                worst = max(worst, float(np.max(np.abs(np.array(x) - np.array(y)))) * 1e9)
    return {"edge_counts_equal": equal, "max_edge_diff_ns": worst, "agree": bool(equal and worst <= tol_ns),
            "tol_ns": tol_ns}
