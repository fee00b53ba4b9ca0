"""Datasheet of the chopper instrumentation amplifier: run benches 1-7, judge the amp_* rows.

    python -m blocks.amplifier.datasheet            # short form (CI): build/amplifier/datasheet/
    python -m blocks.amplifier.datasheet --long     # long form: blocks/amplifier/datasheet.md + plots/

Short form: gain at tt 27 C 3.3 V, ss -40 C 3.0 V and ff 85 C 3.6 V and Monte Carlo seeds 1-3 (offset,
CMRR) with the clock block driving the switches; PSRR and element source seeds 1-3, start-up (4 cases),
static noise and a 20 ms chopped noise transient with voltage-source clocks.  Long form: every bench
with the clock block (judged): 45 gain runs, seeds 1-30 for offset/CMRR, 1-10 PSRR, 1-6 element
source, start-up, 3 x 25 ms noise records; then the whole set with voltage-source clocks (seeds 1-30
everywhere, CMRR at 50 Hz on seeds 1-6) as the comparison column.  Kit resistor model in the long
form (a run that lands on a non-physical solution of its expression is repeated with the stand-in
and named), the stand-in in the short form.
Exits non-zero when a limit row fails.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from cpelab import datasheet as ds
from cpelab import spec, spice

from . import benches as b
from . import characterise as c

HERE = Path(__file__).resolve().parent
CI_CORNERS = [("tt", 27.0, 3.3), ("ss", -40.0, 3.0), ("ff", 85.0, 3.6)]
ALL_CORNERS = [(k, t, v) for k in ("tt", "ss", "ff", "sf", "fs") for t in (-40.0, 27.0, 85.0)
               for v in (3.0, 3.3, 3.6)]


CLOCK_TEXT = {
    "ideal": "voltage sources (10 ns edges, 100 ns non-overlap, PHD1 = PH1, PHD2 = PH1B)",
    "block": "the Release-4b clock block chop_clk driving the switches (drawn 1.8 -> 3.3 V level shifters and "
             "their non-overlap at transistor level from the amplifier's AVDD pin, after the package model; the "
             "divider as the replayed waveform of its XSPICE fast model, MCLK 1.28 MHz, DVDD 1.8 V)",
    "block-xspice": "the clock block with its XSPICE divider in line"}


def clock_text(r: dict) -> str:
    by = r.get("clk_by_bench") or {}
    srcs = set(by.values()) or {r.get("clk_src", "ideal")}
    if len(srcs) == 1:
        return f"Clocks in every chopped bench: {CLOCK_TEXT[srcs.pop()]}."
    return "Clocks: " + "; ".join(f"{', '.join(k for k, v in by.items() if v == s)}: {CLOCK_TEXT[s]}"
                                  for s in sorted(srcs)) + "."


RES_TEXT = {
    "kit": "Resistors: every chopped transient (gain, offset/CMRR Monte Carlo, PSRR, start-up, noise transient) "
           "uses the kit's own res_xhigh_po model; the static .noise runs both it (no body noise in ngspice) and "
           "the constant-value stand-in with 4kT/R noise, and the noise figure takes the stand-in's resistor "
           "noise (the conservative choice).",
    "stand-in": "Resistors: the chopped transients use the constant-value res_xhigh_po stand-in "
                "(blocks/amplifier/models.py, ~3x faster); the long form uses the kit's model.  Same gain to "
                "2e-7 and offsets to 0.04 uV at tt 27 C (README.md, 'Resistor model')."}
RIPPLE_TEXT = ["The output carries the chopped op-amp offsets as a 10 kHz square wave (amp_ripple, worst "
               "Monte Carlo seed).  No ripple filter is in the block, by decision (README.md, 'Output ripple'): "
               "the self-test readout demodulates the 1 kHz response synchronously over whole periods of the "
               "1 kHz test signal, and 10 kHz and its odd harmonics are exact harmonics of 1 kHz, so a "
               "whole-period lock-in rejects them exactly; any readout that does not must filter "
               "10 kHz by >= 40 dB before sampling.  Measured figures are in README.md."]


def clock_load(times=None) -> dict:
    """Charge each clock source delivers on its rising edge, as a capacitance C = Q / VDD, and the
    switches' need: measured on the nominal netlist, tt 27 C."""
    vec = " ".join(f"i({n})" for n in ("VP1", "VP1B", "VP2", "VP2B", "VD1", "VD1B", "VD2", "VD2B"))
    j = b.Job(tag="clock_load", clk_src="ideal", run=b.tran(0.3e-3, "clk.dat", vec, maxstep=2e-9 * 50), expect=("clk.dat",))
    wd = b.run_jobs([j], times=times)[0]
    d = spice.read_table(wd / "clk.dat")
    t = d[:, 0]
    names = ("PH1", "PH1B", "PH2", "PH2B", "PHD1", "PHD1B", "PHD2", "PHD2B")
    out = {}
    T = b.T_CHOP
    for k, n in enumerate(names):
        i = d[:, 2 * k + 1]
        # integrate the source current over one whole chopping period in the steady state: the
        # charge drawn from the source while it is high (current out of + terminal is negative)
        m = b.window(t, 0.2e-3, 0.2e-3 + T)
        q_pos = -np.trapezoid(np.clip(i[m], None, 0.0), t[m])
        out[n] = float(q_pos / 3.3 * 1e15)       # fF
    return out


# Which clocks drive the switches in each bench.  Long form: the clock block in every chopped bench
# (the signed-off figures), and the whole set again with voltage-source clocks as the comparison
# column.  Short form (CI): the clock block in the gain and the offset/CMRR Monte Carlo benches (the
# judged gain, offset, CMRR and supply figures), voltage-source clocks in the others.
SHORT_BLOCK_BENCHES = ("gain", "mc")
LONG_BLOCK_SEEDS_EL = list(range(1, 7))
LONG_BLOCK_SEEDS_PSRR = list(range(1, 11))
SEEDS_CI_BLOCK = [1, 2, 3]


clock_source = b.clock_source


def collect(long: bool = False, log=print, kit_r: bool | None = None, clocks: str | None = None,
            compare: bool | None = None) -> dict:
    """Run the benches.  kit_r (default: the long form): the chopped benches use the kit's own
    res_xhigh_po model; otherwise the constant-value stand-in (faster; compared in README).
    clocks: "block" (default) or "ideal" (voltage sources everywhere).  compare (default: the long
    form with the clock block): the whole set again with voltage-source clocks, r["ideal"]."""
    kit_r = long if kit_r is None else kit_r
    clocks = clocks or "block"
    compare = (long and clocks == "block") if compare is None else compare
    saved = b.LINEAR_R
    b.LINEAR_R = not kit_r
    try:
        r = _collect(long, log, clocks)
        if compare:
            log("comparison column: every bench again with voltage-source clocks")
            saved_w = b.MAX_WORKERS
            b.MAX_WORKERS = min(4, saved_w + 1)      # the side simulator of the clock-block set is free now
            try:
                r["ideal"] = _collect(long, log, "ideal", tag="i_", only=COMPARE_BENCHES)
            finally:
                b.MAX_WORKERS = saved_w
            r["ideal"]["res_model"] = "kit" if kit_r else "stand-in"
    finally:
        b.LINEAR_R = saved
    r["res_model"] = "kit" if kit_r else "stand-in"
    return r


# the voltage-source-clock column of the long form: the benches that answer "does the clock block
# change the figure" (gain, offset/CMRR, element source, noise); PSRR, CMRR at 50 Hz and start-up with
# voltage-source clocks are in README.md (earlier long forms)
COMPARE_BENCHES = ("gain", "mc", "mc_el", "noise")


def _collect(long: bool, log, clocks: str = "block", tag: str = "", only=None) -> dict:
    times: dict = {}
    src = (lambda bench: clocks) if (long or clocks == "ideal") else \
        (lambda bench: "block" if bench in SHORT_BLOCK_BENCHES else "ideal")
    r: dict = {"form": "long" if long else "short", "times": times, "clk_src": clocks,
               "clk_by_bench": {k: src(k) for k in ("gain", "mc", "mc_el", "mc50", "psrr", "startup", "noise")}}
    t0 = time.monotonic()
    side = None
    if long and clocks in b.BLOCK_SOURCES:
        # one simulator beside the benches: the divider's transistor-level supply current and the fast
        # model's agreement with the transistor-level divider at every FET corner x temperature used
        from concurrent.futures import ThreadPoolExecutor
        pool = ThreadPoolExecutor(1)
        side = pool.submit(lambda: (divider_supply(), clock_agreement(times)))
    seeds = c.SEEDS_LONG if long else (SEEDS_CI_BLOCK if src("mc") in b.BLOCK_SOURCES else c.SEEDS_CI)
    seeds_small = c.SEEDS_LONG if long else [1, 2, 3]
    # the long form with the clock block (a chopped run takes 2-5x one with voltage-source clocks):
    # the judged rows keep their full sets (gain 45 runs, offset/CMRR 30 seeds, start-up, noise); the
    # information benches and PSRR take fewer seeds, and CMRR at 50 Hz (20 ms per seed) is run with
    # voltage-source clocks only (the comparison column)
    if long and clocks in b.BLOCK_SOURCES:
        seeds_el, seeds_psrr, seeds_50 = LONG_BLOCK_SEEDS_EL, LONG_BLOCK_SEEDS_PSRR, None
    else:
        seeds_el, seeds_psrr, seeds_50 = seeds_small, seeds_small, (list(range(1, 7)) if long else None)
    with clock_source(src("gain")):
        log(f"bench 1/7: gain over corners ({b.CLOCK_SOURCE} clocks)")
        r["gain"] = c.gain(ALL_CORNERS if long else CI_CORNERS, times=times, tag=f"{tag}gain")
    with clock_source(src("mc")):
        log("bench 4-5: Monte Carlo, 1 kOhm source (offset, CMRR 1 kHz)")
        r["mc"] = c.mc(seeds, times=times, tag=f"{tag}mc")
    with clock_source(src("mc_el")):
        log("bench 5: Monte Carlo, element as source")
        r["mc_el"] = c.mc(seeds_el, src="element", times=times, tag=f"{tag}mcel")
    want = (lambda k: True) if only is None else (lambda k: k in only)
    if not want("mc50"):
        seeds_50 = None
    if seeds_50:
        with clock_source(src("mc50")):
            log("bench 4: CMRR at 50 Hz, seeds 1-6")
            r["mc50"] = c.mc(seeds_50, times=times, f_cm=50.0, tag=f"{tag}mc50", per_job=2)
    if want("psrr"):
        with clock_source(src("psrr")):
            log("bench 3: PSRR")
            r["psrr"] = c.psrr(seeds_psrr, times=times, tag=f"{tag}psrr")
    if want("startup"):
        with clock_source(src("startup")):
            log("bench 6: start-up")
            r["startup"] = c.startup(times=times, tag=f"{tag}startup")
    log("bench 2: noise")
    r["ns"] = c.noise_static(times=times, tag=f"{tag}noise")
    r["ns_el"] = c.noise_static(src="element", times=times, tag=f"{tag}noiseel")
    r["fit"] = c.fet_fit(r["ns"])
    tn = c.T_NOISE_LONG if long else c.T_NOISE_SHORT
    with clock_source(src("noise")):
        r["tr_chop"], r["tr_static"] = c.noise_tran_pair(r["fit"], tstop=tn, nt=2e-6, times=times, tag=f"{tag}trnoise",
                                                         reps=c.NOISE_REPS_LONG if long else 1,
                                                         seg=c.NOISE_SEG)
    if only is not None:
        r["wall_s"] = time.monotonic() - t0
        return r
    log("static rejection curves and clock loads")
    worst = min(r["mc"], key=lambda x: x["cmrr_dB"])["seed"]
    j = b.Job(tag=f"{tag}acrej_{worst}", deck="ac_rej.spice", mm=True, params={"SEED": str(worst)}, run="",
              expect=("cm.dat", "vdd.dat"))
    wd = b.run_jobs([j], times=times)[0]
    r["acrej"] = {"seed": worst, "cm": spice.read_table(wd / "cm.dat"), "vdd": spice.read_table(wd / "vdd.dat")}
    r["clk"] = clock_load(times=times)
    r["skew"] = c.skew_ids(times=times)
    if side is not None:
        log("waiting for the divider's transistor-level supply current and the fast-model agreement runs")
        r["div_supply"], r["clk_agree"] = side.result()
        pool.shutdown()
    r["wall_s"] = time.monotonic() - t0
    return r


AGREE_CONDS = [(k, t) for k in ("tt", "ss", "ff", "sf", "fs") for t in (-40.0, 27.0, 85.0)]


def clock_agreement(times: dict | None = None) -> list[dict]:
    """blocks.clocks.benches.compare_fast (XSPICE divider against the hd cells at transistor level, a
    3-stage divider over 2.5 periods, PH1/PH1B/PH2/PH2B edges within 0.5 ns) at every FET corner and
    temperature the amplifier's benches use (DVDD 1.8 V, AVDD 3.3 V): licenses the fast divider there."""
    from blocks.clocks import benches as cb
    out = []
    for corner, temp in AGREE_CONDS:
        t0 = time.monotonic()
        cond = cb.Cond(corner, temp, 1.8, 3.3)
        done = [cb.OUT / f"cmp_{k}_N3_{cond.label}" / "clk.txt" for k in ("tr", "fast")]
        if b.REUSE and all(f.is_file() for f in done):     # --reuse: measure the finished runs again
            tr, fa = (cb.clock_measure(cb.read_table(f), cond, 3) for f in done)
            r = cb.compare_runs(tr, fa, 0.5)
        else:
            r = cb.compare_fast(cond, workers=1)
        if times is not None:
            times[f"clk_agree_{corner}_{temp:g}"] = time.monotonic() - t0
        out.append({"corner": corner, "temp": temp, "agree": r["agree"], "max_edge_diff_ns": r["max_edge_diff_ns"],
                    "edge_counts_equal": r["edge_counts_equal"]})
    return out


def divider_supply() -> dict:
    """The divider's own current, which the XSPICE divider of the amplifier's benches does not draw:
    the clock block's transistor-level chop_clk runs (hd cells from the kit SPICE, 1 ns step, one chop
    period; blocks/clocks/datasheet.md, written by `make clocks`), the largest DVDD + MCLK-input
    current of its rows (ff 85 C at DVDD 1.98 V: above the 1.8 V of the amplifier's benches, so an
    upper bound).  Read from that committed datasheet so the two stay in step; a missing or changed
    table is an error naming the file."""
    import re
    md = spice.ROOT / "blocks/clocks/datasheet.md"
    best = None
    for line in md.read_text().splitlines():
        m = re.match(r"\|\s*transistor\s*\|\s*([^|]+?)\s*\|(.*)$", line)
        if not m:
            continue
        cells = [x.strip() for x in m.group(2).split("|")]
        try:
            i_dvdd, i_avdd, i_mclk = float(cells[6]), float(cells[7]), float(cells[8])
        except (IndexError, ValueError):
            raise spice.SimulationError(f"{md}: transistor row '{line[:60]}' has no I DVDD / I AVDD / I MCLK columns")
        if best is None or i_dvdd + i_mclk > best["i_dvdd_uA"] + best["i_mclk_uA"]:
            best = {"cond": m.group(1), "i_dvdd_uA": i_dvdd, "i_mclk_uA": i_mclk, "i_avdd_uA": i_avdd,
                    "source": str(md.relative_to(spice.ROOT))}
    if best is None:
        raise spice.SimulationError(f"{md}: no transistor-level chop_clk row (run `make clocks`)")
    return best


def figures(r: dict) -> dict:
    """The numbers the rows are judged on (and the info rows)."""
    g = r["gain"]
    off = b.mc_stat([x["offset_uV"] for x in r["mc"]])
    off_el = b.mc_stat([x["offset_uV"] for x in r["mc_el"]])
    k_t4 = 4 * 1.380649e-23 * 300.15
    ns, ns_el = r["ns"], r["ns_el"]
    f = ns["f"]
    i1k = int(np.argmin(np.abs(f - 1e3)))
    band = (f >= 100) & (f <= 1000)
    s_res = np.mean(ns["s_lin"][band] - ns["s_kit"][band])          # on-chip resistors (white)
    s_src = k_t4 * 1e3
    s_chop = r["tr_chop"]["band_nV"] ** 2 * 1e-18
    noise = float(np.sqrt(s_chop + s_res + s_src) * 1e9)
    noise_static = float(np.sqrt(np.mean(ns["s_lin"][band])) * 1e9)
    s_el_extra = ns_el["s_lin"][i1k] - ns["s_lin"][i1k]
    noise_el = float(np.sqrt(max(s_chop + s_res + s_src + s_el_extra, 0.0)) * 1e9)
    fa, ga = ns["f_ac"], ns["g_ac"]
    g0 = ga[np.argmin(np.abs(fa - 100))]
    below = np.nonzero((fa > 100) & (ga < g0 / np.sqrt(2)))[0]
    bw = float(fa[below[0]] / 1e3) if len(below) else float("nan")
    hot = [x for x in g if x["temp"] == 85.0 and abs(x["vdd"] - 3.3) < 1e-9] or [x for x in g if x["temp"] == 85.0]
    clk_ff = sum(r["clk"].values())
    # the divider's own current (transistor level; the XSPICE divider in the benches draws none)
    div = r.get("div_supply")
    i_div = (div["i_dvdd_uA"] + div["i_mclk_uA"]) if div else 0.0
    # clock drivers' share: C V f per pin (charge per period x f), the divider/shifter bias excluded
    i_clk_uA = clk_ff * 1e-15 * 3.3 * b.F_CHOP * 1e6
    return {
        "amp_gain": (min(x["gain"] for x in g), max(x["gain"] for x in g)),
        "amp_gain_error": max((x["gain_err_pct"] for x in g), key=abs),
        "amp_offset": off["mean_abs_3s"], "offset_stat": off,
        "amp_offset_electrode": off_el["mean_abs_3s"], "offset_el_stat": off_el,
        "amp_noise": noise, "noise_static_band": noise_static,
        "noise_parts_nV": {"amp_chopped": float(np.sqrt(s_chop) * 1e9), "resistors": float(np.sqrt(max(s_res, 0)) * 1e9),
                           "source": float(np.sqrt(s_src) * 1e9)},
        "amp_noise_electrode": noise_el,
        "amp_cmrr": min(x["cmrr_dB"] for x in r["mc"]),
        "cmrr50": min(x["cmrr_dB"] for x in r["mc50"]) if "mc50" in r else None,
        "amp_psrr": min(x["psrr_avdd_dB"] for x in r["psrr"]),
        "psrr_avss": min(x["psrr_avss_dB"] for x in r["psrr"]),
        # AVDD (amplifier + the clock block's shifters when it drives the switches) plus DVDD (the
        # clock block's divider; zero with voltage-source clocks, whose C V f share is i_clk_uA)
        "amp_supply": max(x["idd_uA"] + x.get("idvdd_uA", 0.0) for x in (hot or g)) + i_div,
        "supply_all_max": max(x["idd_uA"] + x.get("idvdd_uA", 0.0) for x in g) + i_div, "i_clk_uA": i_clk_uA,
        "i_div_uA": i_div,
        "i_dvdd_max": max(x.get("idvdd_uA", 0.0) for x in g),
        "amp_zin": next(x["zin_Mohm"] for x in g if x["corner"] == "tt" and x["temp"] == 27.0 and x["vdd"] == 3.3),
        "amp_bandwidth": bw,
        "amp_ripple": max(x.get("ripple_mV", 0.0) for x in r["mc"]),
        "ripple_nominal": next(x["ripple_mV"] for x in g if x["corner"] == "tt" and x["temp"] == 27.0 and x["vdd"] == 3.3),
        "stuck": ([f"gain {x['corner']} {x['temp']:g} C {x['vdd']:g} V" for x in g if abs(x["vo_cm"] - b.VCM) > 0.1]
                  + [f"Monte Carlo {x['src']} seed {x['seed']}" for x in r["mc"] + r["mc_el"] + r.get("mc50", [])
                     if x.get("stuck")]
                  + [f"start-up {x['tramp_us']:g} us clocks {x['clocks']}" for x in r["startup"]
                     if not (np.isfinite(x["t_settle_us"]) and abs(x["vop_final"] - b.VCM) < 0.05)]),
        "fallbacks": ([f"gain {x['corner']} {x['temp']:g} C {x['vdd']:g} V (kit run: gain {x['kit_run']['gain']:.3f}, "
                       f"outputs' common mode {x['kit_run']['vo_cm']:.3f} V)" for x in g if x.get("fallback")]
                      + [f"Monte Carlo {x['src']} seed {x['seed']} (kit run: outputs' common mode {x['kit_run']['vo_cm']:.3f} V)"
                         for x in r["mc"] + r["mc_el"] + r.get("mc50", []) if x.get("fallback")]
                      + [f"PSRR seed {x['seed']} (kit run: outputs' common mode {x['kit_run']['vo_cm']:.3f} V, I(AVDD) "
                         f"{x['kit_run']['idd_uA'] / 1e3:.1f} mA)" for x in r.get("psrr", []) if x.get("fallback")]),
        "amp_settling": max(x["t_settle_us"] for x in r["startup"]),
        "bias_settling": max(x["t_bias_us"] for x in r["startup"]),
    }


def judge(fig: dict, rows=None) -> list[dict]:
    """cpelab.datasheet verdicts of every amplifier row measured here (a tuple: judged on each)."""
    rows = rows or spec.load()
    out = []
    for rid, row in rows.items():
        if row.block != "amplifier" or rid not in fig:
            continue
        v = fig[rid]
        vals = list(v) if isinstance(v, tuple) else [v]
        typ = fig.get("typ", {}).get(rid, vals[0] if len(vals) == 1 else None)
        d = ds.verdict(rows, rid, vals, typ, vals)
        d.update(kind=row.kind, value=v)
        out.append(d)
    return out


def write_md(r: dict, fig: dict, verdicts: list[dict], out: Path, plots: Path):
    """datasheet.md through cpelab.datasheet.write: spec verdicts, then the details below, then plots."""
    rows = spec.load()
    intro = ["Generated by `python -m cpelab.blocks amplifier datasheet" + (" --long" if r["form"] == "long" else "") +
             "`; every figure below is simulated (ngspice, SKY130 combined models trimmed by "
             "blocks/amplifier/models.py), corner/temperature/seed as stated.  " + clock_text(r)
             + "  " + RES_TEXT[r.get("res_model", "stand-in")] + "  The rows are judged on these runs"
             + ("; the section 'Clock block against voltage-source clocks' gives every figure with voltage-source "
                "clocks beside them." if "ideal" in r else "."), "",
             "Rows and conditions:", ""] + [f"- {v['id']} ({rows[v['id']].kind}): {rows[v['id']].condition}"
                                            for v in verdicts] + [""]
    o, oe = fig["offset_stat"], fig["offset_el_stat"]
    np_ = fig["noise_parts_nV"]
    L = ["## Details", "",
          f"- Offset, 1 kOhm source: {o['n']} seeds ({r['mc'][0]['seed']}..{r['mc'][-1]['seed']}), tt 27 C 3.3 V: mean "
          f"{o['mean']:.2f} uV, sigma {o['sigma']:.2f} uV, |mean| + 3 sigma {o['mean_abs_3s']:.2f} uV, worst {o['worst']:.2f} uV.",
          f"- Offset, element as source: {oe['n']} seeds: mean {oe['mean']:.2f} uV, sigma {oe['sigma']:.2f} uV, "
          f"|mean| + 3 sigma {oe['mean_abs_3s']:.2f} uV.",
          f"- Noise (tt 27 C): chopped amplifier devices {np_['amp_chopped']:.1f} nV/rtHz (100 Hz-1 kHz, "
          f"{r['tr_chop'].get('reps', 1)} x {r['tr_chop']['tstop'] * 1e3:.1f} ms transient(s), Welch over "
          f"{r['tr_chop'].get('record_s', r['tr_chop']['tstop'] - b.T_SETTLE) * 1e3:.0f} ms of record, 10 ms Hann segments; "
          f"trnoise NT {r['tr_chop']['nt'] * 1e6:g} us; each record alone: "
          + ", ".join(f"{x:.1f}" for x in r['tr_chop'].get('band_each_nV', [])) + "), on-chip "
          f"resistors {np_['resistors']:.1f}, source {np_['source']:.1f}; total {fig['amp_noise']:.1f} nV/rtHz.  Static "
          f"(unchopped) .noise over the same band: {fig['noise_static_band']:.1f} nV/rtHz; static transient with the same "
          f"sources: {r['tr_static']['band_nV']:.1f} nV/rtHz.  Static fit: floor {np.sqrt(r['fit']['floor']) * 1e9:.1f} "
          f"nV/rtHz, 1/f corner {r['fit']['fc'] / 1e3:.2f} kHz.",
          f"- CMRR 1 kHz: worst {fig['amp_cmrr']:.1f} dB over {len(r['mc'])} seeds" +
          (f"; 50 Hz: worst {fig['cmrr50']:.1f} dB over {len(r['mc50'])} seeds" if fig["cmrr50"] is not None else "") + ".",
          f"- PSRR: AVDD 1 kHz worst {fig['amp_psrr']:.1f} dB, AVSS ground bounce 2 kHz worst {fig['psrr_avss']:.1f} dB "
          f"over {len(r['psrr'])} seeds (10 mV through 2 nH + 0.1 Ohm per pin).",
          f"- Supply: I(AVDD) + I(DVDD) {fig['amp_supply']:.1f} uA at 85 C (max over all runs {fig['supply_all_max']:.1f} uA; "
          f"DVDD share at most {fig['i_dvdd_max']:.2f} uA).  " + (
              ("The clock block is in the bench: the boundary is the amplifier's AVDD pin, which feeds the amplifier "
               "and the clock block's 3.3 V level shifters and non-overlap drivers (measured as I(AVDD) of every run); "
               "the divider's DVDD 1.8 V (the XSPICE model draws nothing: " +
               (f"{fig['i_div_uA']:.3f} uA added, its transistor-level DVDD current + MCLK input charge at "
                f"{r['div_supply']['cond']})." if r.get("div_supply") else "not added in this form: the long form adds "
                "its transistor-level figure).")) if r.get("clk_by_bench", {}).get("gain", r.get("clk_src")) in b.BLOCK_SOURCES else
              f"Voltage-source clocks: the clock domain is NOT in this figure; the clock pins' switching charge at 10 kHz "
              f"is {fig['i_clk_uA']:.3f} uA (C V f), and the clock block's own current is in README.md "
              "('Clock block', measured with it driving the switches)."),
          "- Clock pin loads (fF, charge drawn per period / 3.3 V): " +
          ", ".join(f"{k} {v:.0f}" for k, v in r["clk"].items()) + ".",
          f"- Start-up: outputs settled {fig['amp_settling']:.0f} us (worst), bias node VBP within 1 mV "
          f"{fig['bias_settling']:.0f} us after the ramp.",
          "- Runs in which the kit's res_xhigh_po expression jumped to a non-physical solution (README 'Operating point': "
          "a step of the outputs far faster than the amplifier can slew, an energy balance no passive circuit has) and "
          "that were therefore repeated with the linearised stand-in (same deck, seed, clocks and corner): " +
          (", ".join(fig["fallbacks"]) if fig["fallbacks"] else "none") + ".",
          "- Stuck states (outputs' common mode off the input common mode by > 0.1 V in a gain or Monte Carlo run, "
          "or a start-up case that does not settle at 1.2 V): " + (", ".join(fig["stuck"]) if fig["stuck"] else
          f"none in {len(r['gain'])} gain runs, {len(r['mc']) + len(r['mc_el']) + len(r.get('mc50', []))} Monte Carlo runs "
          f"and {len(r['startup'])} start-up cases (every chopped bench powers up from 0 V: benches.T_RAMP)") + ".", "",
          "- Skew corners by measured drain current (nfet / pfet 10/1 at 1.65 V, relative to tt): " +
          ", ".join(f"{k}: nfet {v['n']:.3f}, pfet {v['p']:.3f}" for k, v in r["skew"].items()) + ".", "",
          "### Gain over corners", "", "| corner | T (C) | VDD (V) | gain | error (%) | offset (uV) | I(AVDD) (uA) | Zin (MOhm) |",
          "|---|---|---|---|---|---|---|---|"]
    for x in r["gain"]:
        L.append(f"| {x['corner']} | {x['temp']:g} | {x['vdd']:g} | {x['gain']:.3f} | {x['gain_err_pct']:+.3f} | "
                 f"{x['offset_uV']:.2f} | {x['idd_uA']:.1f} | {x['zin_Mohm']:.0f} |")
    L += ["", "### Start-up", "", "| ramp (us) | clocks | settled after (us) | VBP settled (us) |", "|---|---|---|---|"]
    for x in r["startup"]:
        L.append(f"| {x['tramp_us']:g} | {x['clocks']} | {x['t_settle_us']:.0f} | {x['t_bias_us']:.0f} |")
    L += ["", "### Monte Carlo runs (1 kOhm source)", "", "| seed | offset (uV) | CMRR 1 kHz (dB) | ripple (mV) |", "|---|---|---|---|"]
    for x in r["mc"]:
        L.append(f"| {x['seed']} | {x['offset_uV']:.2f} | {x['cmrr_dB']:.1f} | {x.get('ripple_mV', float('nan')):.1f} |")
    if r.get("clk_agree"):
        a = r["clk_agree"]
        L += ["", "### The fast divider against the transistor-level divider", "",
              "blocks.clocks.benches.compare_fast at every FET corner and temperature used here (DVDD 1.8 V, AVDD 3.3 V; "
              "3-stage divider, 2.5 periods; PH1/PH1B/PH2/PH2B edge counts and times, tolerance 0.5 ns).  The amplifier's "
              "benches replay that fast model's PH1/PH2 waveform (tests/test_amp_clockpath.py: the replay equals the fast "
              "model in line to 10 ps).", "", "| corner | T (C) | edge counts equal | worst edge difference (ns) | agree |",
              "|---|---|---|---|---|"]
        L += [f"| {x['corner']} | {x['temp']:g} | {x['edge_counts_equal']} | {x['max_edge_diff_ns']:.3f} | "
              f"{'yes' if x['agree'] else '**NO**'} |" for x in a]
    if "ideal" in r:
        L += [""] + comparison(r, fig)
    L += ["", "### Ripple at f_chop", ""] + RIPPLE_TEXT
    ds.write(out, f"chopper_ia datasheet ({r['form']} form)", intro, verdicts, "Specification rows", [L], plots)


COMPARE = (("amp_gain", "gain min .. max", "{:.3f} .. {:.3f}"), ("amp_offset", "offset |mean| + 3 sigma (uV)", "{:.2f}"),
           ("amp_offset_electrode", "offset, element source (uV)", "{:.2f}"), ("amp_cmrr", "CMRR 1 kHz worst (dB)", "{:.1f}"),
           ("cmrr50", "CMRR 50 Hz worst (dB)", "{:.1f}"), ("amp_psrr", "PSRR AVDD 1 kHz worst (dB)", "{:.1f}"),
           ("psrr_avss", "PSRR AVSS bounce 2 kHz worst (dB)", "{:.1f}"), ("amp_noise", "noise 100 Hz-1 kHz (nV/rtHz)", "{:.1f}"),
           ("amp_noise_electrode", "noise, element source (nV/rtHz)", "{:.1f}"),
           ("amp_supply", "supply at 85 C, worst (uA)", "{:.2f}"), ("supply_all_max", "supply, all runs max (uA)", "{:.2f}"),
           ("amp_ripple", "ripple at 10 kHz, MC worst (mV)", "{:.1f}"), ("ripple_nominal", "ripple, nominal tt 27 C (mV)", "{:.3f}"),
           ("amp_zin", "input impedance (MOhm)", "{:.0f}"), ("amp_settling", "start-up settling worst (us)", "{:.0f}"))


def partial_figures(r: dict) -> dict:
    """figures() of a run that holds only some benches (the comparison column): the others None."""
    full = dict(r)
    full.setdefault("psrr", [{"psrr_avdd_dB": float("nan"), "psrr_avss_dB": float("nan")}])
    full.setdefault("startup", [{"t_settle_us": float("nan"), "t_bias_us": float("nan"), "tramp_us": 0,
                                 "clocks": "", "vop_final": b.VCM}])
    full.setdefault("clk", {})
    f = figures(full)
    if "psrr" not in r:
        f["amp_psrr"] = f["psrr_avss"] = None
    if "startup" not in r:
        f["amp_settling"] = None
    return f


def comparison(r: dict, fig: dict) -> list[str]:
    """Every figure with the clock block (judged) beside the same benches with voltage-source clocks."""
    fi = partial_figures(r["ideal"])
    L = ["### Clock block against voltage-source clocks", "",
         "Same benches, seeds, corners and resistor model; only the clocks differ.  The Monte Carlo draws are not "
         "the same samples: the clock block's own devices draw mismatch too and shift every later draw.", "",
         "| figure | clock block (judged) | voltage-source clocks |", "|---|---|---|"]
    for k, name, f in COMPARE:
        vals = [fig.get(k), fi.get(k)]
        txt = ["not run" if v is None else (f.format(*v) if isinstance(v, tuple) else f.format(v)) for v in vals]
        L.append(f"| {name} | {txt[0]} | {txt[1]} |")
    return L


def make_plots(r: dict, plots: Path):
    from cpelab.plots import figure, save
    plots.mkdir(parents=True, exist_ok=True)
    # noise
    fig, ax = figure(figsize=(7, 4))
    ns = r["ns"]
    ax.loglog(ns["f"], np.sqrt(ns["s_lin"]) * 1e9, label="static .noise (1 kOhm source)")
    curves = [(r["tr_static"], "static transient (trnoise)"),
              (r["tr_chop"], f"chopped transient (trnoise), {r['tr_chop'].get('clocks', 'ideal')} clocks")]
    if "ideal" in r:
        curves.append((r["ideal"]["tr_chop"], "chopped transient (trnoise), voltage-source clocks"))
    for tr, lab in curves:
        m = tr["f"] > 0
        ax.loglog(tr["f"][m], np.sqrt(tr["s_in"][m]) * 1e9, label=lab, lw=0.8)
    ax.axvspan(100, 1000, color="0.9")
    ax.set_xlim(10, 1e5)
    ax.set_xlabel("f (Hz)"); ax.set_ylabel("input noise (nV/rtHz)"); ax.legend(fontsize=8); ax.grid(True, which="both", lw=0.3)
    save(fig, plots / "noise_psd.png")
    # output spectrum (tt gain run)
    tag = next(x["tag"] for x in r["gain"] if x["corner"] == "tt" and x["temp"] == 27.0)
    d = b.read(b.WORK / tag / "g.dat")
    t = d["t"]; dt = 0.1e-6
    tu = np.arange(b.T_SETTLE, b.T_SETTLE + 1e-3, dt)
    v = np.interp(tu, t, d["vod"])
    sp = np.abs(np.fft.rfft(v * np.hanning(len(v)))) * 2 / np.sum(np.hanning(len(v)))
    fr = np.fft.rfftfreq(len(v), dt)
    fig, ax = figure(figsize=(7, 4))
    ax.semilogy(fr / 1e3, sp, lw=0.7)
    ax.set_xlim(0, 60); ax.set_xlabel("f (kHz)"); ax.set_ylabel("|V_out,diff| (V peak)")
    ax.set_title("output spectrum, 5 mV at 1 kHz, tt 27 C: signal and chopping ripple"); ax.grid(True, lw=0.3)
    save(fig, plots / "output_spectrum.png")
    # offset histogram
    fig, ax = figure(figsize=(6, 4))
    ax.hist([x["offset_uV"] for x in r["mc"]], bins=12, alpha=0.7, label="1 kOhm source")
    ax.hist([x["offset_uV"] for x in r["mc_el"]], bins=12, alpha=0.5, label="element as source")
    ax.set_xlabel("input offset (uV)"); ax.set_ylabel("runs"); ax.legend()
    save(fig, plots / "offset_hist.png")
    # rejection vs frequency
    a = r["acrej"]
    fig, ax = figure(figsize=(7, 4))
    ax.semilogx(a["cm"][:, 0], 20 * np.log10(b.GAIN_NOM / a["cm"][:, 1]), label=f"CMRR static (seed {a['seed']})")
    ax.semilogx(a["vdd"][:, 0], 20 * np.log10(b.GAIN_NOM / a["vdd"][:, 1]), label=f"PSRR AVDD static (seed {a['seed']})")
    ax.plot([1e3] * len(r["mc"]), [x["cmrr_dB"] for x in r["mc"]], "o", ms=3, label="CMRR chopped, MC")
    ax.plot([1e3] * len(r["psrr"]), [x["psrr_avdd_dB"] for x in r["psrr"]], "s", ms=3, label="PSRR chopped, MC")
    if "mc50" in r:
        ax.plot([50] * len(r["mc50"]), [x["cmrr_dB"] for x in r["mc50"]], "o", ms=3, color="C2")
    ax.axhline(80, color="k", lw=0.5)
    ax.set_xlabel("f (Hz)"); ax.set_ylabel("dB"); ax.legend(fontsize=7); ax.grid(True, which="both", lw=0.3)
    save(fig, plots / "rejection.png")
    # gain over corners
    fig, ax = figure(figsize=(7, 4))
    for k, corner in enumerate(("tt", "ss", "ff", "sf", "fs")):
        xs = [x for x in r["gain"] if x["corner"] == corner]
        ax.plot([k + 0.1 * i for i in range(len(xs))], [x["gain"] for x in xs], "o", label=corner)
    ax.axhline(99, color="r", lw=0.5); ax.axhline(101, color="r", lw=0.5)
    ax.set_ylabel("gain at 1 kHz"); ax.set_xticks([]); ax.legend(fontsize=8)
    save(fig, plots / "gain_corners.png")
    # start-up
    fig, ax = figure(figsize=(7, 4))
    for x in r["startup"]:
        ax.plot(x["t"] * 1e3, x["vop"], lw=0.6, label=f"OUTP, {x['tramp_us']:g} us ramp, clocks {x['clocks']}")
    ax.set_xlabel("t (ms)"); ax.set_ylabel("V"); ax.legend(fontsize=7)
    save(fig, plots / "startup.png")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true")
    ap.add_argument("--out", type=Path)
    ap.add_argument("--clocks", choices=("ideal", "block", "block-xspice"), default="block",
                    help="clocks of the judged runs (default: the clock block; the long form adds a "
                         "voltage-source-clock column)")
    ap.add_argument("--no-compare", action="store_true", help="long form without the voltage-source-clock column")
    ap.add_argument("--workers", type=int, default=None, help="parallel simulators (default 3; at most 4)")
    ap.add_argument("--rewrite", action="store_true", help="write the datasheet again from the last collected "
                    "results (build/amplifier/collected_*.pickle), no simulation")
    ap.add_argument("--reuse", action="store_true", help="keep finished runs whose deck is unchanged (build/amplifier/bench)")
    ap.add_argument("--stand-in", action="store_true", help="the constant-value resistor in the long form too")
    a = ap.parse_args(argv)
    out_dir = a.out or (HERE if a.long else spice.BUILD / "amplifier/datasheet")
    out_dir.mkdir(parents=True, exist_ok=True)
    b.REUSE = a.reuse
    if a.workers:
        b.MAX_WORKERS = max(1, min(a.workers, 4))
    import pickle
    saved = spice.BUILD / f"amplifier/collected_{'long' if a.long else 'short'}.pickle"
    if a.rewrite:
        r = pickle.loads(saved.read_bytes())
    else:
        r = collect(a.long, kit_r=False if a.stand_in else None, clocks=a.clocks,
                    compare=False if a.no_compare else None)
        saved.parent.mkdir(parents=True, exist_ok=True)
        saved.write_bytes(pickle.dumps(r))
    fig = figures(r)
    verdicts = judge(fig)
    plots = out_dir / "plots"
    make_plots(r, plots)
    write_md(r, fig, verdicts, out_dir / "datasheet.md", plots)
    summary = {k: v for k, v in fig.items() if not isinstance(v, dict)}
    (spice.BUILD / "amplifier").mkdir(parents=True, exist_ok=True)
    (spice.BUILD / f"amplifier/figures_{r['form']}.json").write_text(json.dumps(
        {"figures": summary, "times": r["times"], "wall_s": r["wall_s"]}, indent=1, default=str))
    ds.runtime_log(spice.BUILD / "amplifier/runtime.log", "amplifier", r["form"], r["times"])
    ds.print_verdicts(verdicts)
    print(f"datasheet: {out_dir / 'datasheet.md'}; run times: {spice.BUILD / 'amplifier/runtime.log'}")
    bad_clk = [x for x in r.get("clk_agree", []) if not x["agree"]]
    if bad_clk:
        print(f"FAIL the fast divider disagrees with the transistor-level divider at {bad_clk}")
    return 1 if ds.failed(verdicts) or bad_clk else 0


if __name__ == "__main__":
    sys.exit(main())
