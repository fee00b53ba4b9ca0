"""Clock-path datasheet: runs the benches, judges the clk_* rows, writes the datasheet section.

    python -m blocks.clocks.datasheet            # short form (CI): build/clocks/datasheet/
    python -m blocks.clocks.datasheet --long     # long form: blocks/clocks/datasheet.md, plots/

Short form: level shifter at SHORT (tt + two extremes) into 0.5 and 2 pF, the planted
undersized pull-down at the slow extreme, power-up with either supply first (tt), the XSPICE fast
divider over one chop period at SHORT (frequency, duty, non-overlap; transistor-level shifters),
the missing-stage divider, and the transistor-vs-fast comparison (N = 3, 2.5 periods, tt).
Long form adds: shifter over LONG (135 conditions, both loads), power-up over corners and
temperatures, chop_clk fully at transistor level over one chop period at SHORT (supply current),
the missing-stage divider at transistor level and the N = 7 transistor-vs-fast comparison.
Exit status 1 when a limit row fails.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cpelab import datasheet as DS
from cpelab import spec
from cpelab.spice import BUILD, read_table

from . import benches as b

HERE = Path(__file__).resolve().parent
RES = BUILD / "clocks/results"
ROWS = ("clk_f_chop", "clk_nonoverlap", "clk_duty_error", "clk_supply", "clk_ls_static", "clk_edge")
FAULT_WN = 1.0       # undersized pull-down (design 4.0 um): flips at tt, not at ss -40 C 1.62 V
SWEEP_WN = (0.6, 0.8, 1.0, 1.2, 1.5, 2.0, 4.0)


def _cache(name: str, fn, fresh: bool, remeasure=None):
    """Run fn, or with fresh=False reuse its earlier run: measured again from the stored table when
    `remeasure` finds one (so a changed measurement applies), else the stored figures."""
    RES.mkdir(parents=True, exist_ok=True)
    p = RES / f"{name}.json"
    if p.is_file() and not fresh:
        old = json.loads(p.read_text())
        new = remeasure() if remeasure else None
        if new is not None:
            new["wall_s"] = old.get("wall_s", 0)
            return new
        return old
    t = time.time()
    r = fn()
    if isinstance(r, dict):
        r["wall_s"] = time.time() - t
    p.write_text(json.dumps(r, indent=1, default=float))
    return r


def collect(long: bool, fresh: bool = True, workers: int = 3) -> dict:
    out: dict = {"form": "long" if long else "short", "timing": {}}
    t = time.time()
    conds = b.LONG if long else b.SHORT
    out["ls"] = b.ls_many(conds, b.LOAD, workers=workers)
    out["ls_heavy"] = b.ls_many(conds, b.LOAD_HEAVY, workers=workers)
    out["ls_fault"] = b.ls_many((b.NOMINAL, b.SLOW), b.LOAD, wn=FAULT_WN, workers=workers)
    if long:            # pull-down width sweep: where the shifter stops flipping (README, sizing)
        pts = [(c, w) for c in (b.NOMINAL, b.SLOW) for w in SWEEP_WN]
        with ThreadPoolExecutor(workers) as pool:
            res = list(pool.map(lambda p: b.ls_bench(p[0], wn=p[1]), pts))
        out["ls_sweep"] = [{**r, "wn": w, "corner": c.label} for (c, w), r in zip(pts, res)]
    out["timing"]["ls_s"] = time.time() - t
    t = time.time()
    pu_conds = [b.Cond(c, tt, 1.8, 3.3) for c in ("tt", "ss", "ff", "sf", "fs") for tt in (-40, 27, 85)] \
        if long else [b.NOMINAL]
    jobs = [(c, first, 10e-6) for c in pu_conds for first in ("avdd", "dvdd")]
    if long:            # slow supply ramps as well (leakage has longer to act on the floating latch)
        jobs += [(b.NOMINAL, first, 100e-6) for first in ("avdd", "dvdd")]
    with ThreadPoolExecutor(workers) as pool:
        out["powerup"] = list(pool.map(lambda j: {**b.powerup_bench(j[0], j[1], j[2]), "ramp_us": j[2] * 1e6},
                                       jobs))
    out["timing"]["powerup_s"] = time.time() - t
    t = time.time()
    with ThreadPoolExecutor(workers) as pool:
        fast = list(pool.map(lambda c: b.clock_bench(c, fast=True), b.SHORT))
        fault = pool.submit(lambda: b.clock_bench(b.NOMINAL, fast=True, stages=6,
                                                  t_stop=1e-6 + (2 ** b.STAGES + 3) / b.MCLK_HZ)).result()
    out["clock_fast"], out["clock_fast_fault"] = fast, fault
    if long:            # the 2 pF switch-load variant of the whole path (fast divider)
        with ThreadPoolExecutor(workers) as pool:
            out["clock_fast_heavy"] = list(pool.map(
                lambda c: b.clock_bench(c, fast=True, cload=b.LOAD_HEAVY), b.SHORT))
    out["timing"]["clock_fast_s"] = time.time() - t
    # post-layout: the level shifter's C-only extraction in the ls bench at the same conditions,
    # and (long form) the clock cell's sign-off figures
    t = time.time()
    from . import layout as LSL
    ls_gds = LSL.FLOW.build_layout()
    ext = LSL.FLOW.extract_for_bench(ls_gds, "c")
    bb, js = b.ls_jobs(b.SHORT)
    for j in js:
        j.dut, j.tag = ext.path, "pex_c_" + j.tag
    out["ls_pex"] = bb.measure(bb, b.run_bench(js, workers=workers))
    out["ls_pre"] = b.ls_many(b.SHORT, b.LOAD, workers=workers)
    out["ls_area_um2"] = LSL.FLOW.bbox_area_mm2(ls_gds) * 1e6
    if long:
        from .clockcell import FLOW as CFLOW
        so = CFLOW.signoff(pex_mode=None)
        out["clockcell"] = {k: so[k] for k in ("area_mm2", "drc_magic", "drc_klayout", "lvs_pass", "lvs_lines",
                                                "structure", "pass")}
    out["timing"]["layout_s"] = time.time() - t
    t = time.time()
    out["compare"] = b.compare_fast(b.NOMINAL, stages=3)
    out["timing"]["compare_s"] = time.time() - t
    if long:
        t = time.time()
        names = {"tt": b.NOMINAL, "slow": b.SLOW, "fast": b.FAST}
        with ThreadPoolExecutor(workers) as pool:
            tr = list(pool.map(lambda k: _cache(f"clk_tr_{k}", lambda: b.clock_bench(names[k]), fresh,
                                                lambda: b.clock_remeasure(names[k])), names))
            out["clock_tr"] = tr
        out["clock_tr_fault"] = _cache("clk_tr_n6", lambda: b.clock_bench(
            b.NOMINAL, stages=6, t_stop=1e-6 + (2 ** b.STAGES + 3) / b.MCLK_HZ), fresh,
            lambda: b.clock_remeasure(b.NOMINAL, stages=6))
        out["timing"]["clock_tr_s"] = time.time() - t
        # N = 7 comparison over one chop period: the transistor tt run against the fast tt run
        out["compare7"] = b.compare_runs(out["clock_tr"][0], out["clock_fast"][0])
        # and at every condition of the transistor runs (the fast model is timed at tt 27 C only)
        out["compare7_conds"] = [{"cond": tr["cond"], **b.compare_runs(tr, fa),
                                  "tr_mclk_to_ph1_ns": tr.get("t_mclk_to_ph1_ns"),
                                  "fast_mclk_to_ph1_ns": fa.get("t_mclk_to_ph1_ns")}
                                 for tr, fa in zip(out["clock_tr"], out["clock_fast"])]
    return out


def figures(d: dict) -> dict:
    """Every clk_* row: (values over what was measured, typical, worst value, where the worst is)."""
    f = {}
    clocks = d.get("clock_tr") or d["clock_fast"]
    src = "transistor level" if d.get("clock_tr") else "fast divider + transistor shifters"
    fc = [r["f_chop_Hz"] / 1e3 for r in clocks]
    i = int(np.argmax([abs(x - 10.0) for x in fc]))
    f["clk_f_chop"] = (fc, fc[0], fc[i], f"{clocks[i]['cond']} ({src})")
    no = [(r["nonoverlap_min_ns"], f"{r['cond']} ({src}, 0.5 pF)") for r in clocks] + \
         [(r["nonoverlap_min_ns"], f"{r['cond']} (fast divider, 2 pF)") for r in d.get("clock_fast_heavy", [])]
    w = min(no)
    f["clk_nonoverlap"] = ([x for x, _ in no], no[0][0], w[0], w[1])
    de = [(abs(r["duty_error_pct"]), r["cond"]) for r in clocks]
    w = max(de)
    f["clk_duty_error"] = ([x for x, _ in de], de[0][0], w[0], f"{w[1]} ({src})")
    if d.get("clock_tr"):
        su = [(r["i_dvdd_uA"] + r["i_avdd_uA"] + r["i_mclk_uA"], r["cond"]) for r in d["clock_tr"]]
        w = max(su)
        f["clk_supply"] = ([x for x, _ in su], su[0][0], w[0], f"{w[1]} (transistor level, one chop period)")
    st = [(r["i_static_avdd_nA"] + r["i_static_dvdd_nA"], r["cond"]) for r in d["ls"] + d["ls_heavy"]]
    pu = [((p["i_static_avdd_nA"] + p["i_static_dvdd_nA"]) / 2,       # per shifter
           "chop_clk after power-up: half its supply current, divider leakage included") for p in d["powerup"]]
    w = max(st + pu)
    f["clk_ls_static"] = ([x for x, _ in st + pu], st[0][0], w[0], w[1])
    ed = [(max(r["t_rise_ns"], r["t_fall_ns"]), r["cond"]) for r in d["ls_heavy"] if r["flips"]]
    if ed:
        w = max(ed)
        f["clk_edge"] = ([x for x, _ in ed], ed[0][0], w[0], f"{w[1]} (2 pF)")
    return f


def verdicts(d: dict) -> list[dict]:
    """cpelab.datasheet verdicts of the clk_* rows (judged on the worst value)."""
    rows, f = spec.load(), figures(d)
    out = []
    for rid in ROWS:
        if rid in f:
            vals, typ, worst, where = f[rid]
            out.append(DS.verdict(rows, rid, vals, typ, [worst], f"worst at {where}"))
        else:
            out.append(DS.verdict(rows, rid, None, None, None,
                                  "transistor-level chop period: long form only" if rid == "clk_supply"
                                  else "no flipping shifter into 2 pF"))
    return out


def checks(d: dict) -> list[tuple[str, bool, str]]:
    """Checks that are not spec rows: the shifter flips, the power-up state is defined, the
    divider divides by 2**STAGES."""
    out = []
    for r in d["ls"] + d["ls_heavy"]:
        out.append(("ls_flips", bool(r["flips"]), f"level shifter {'flips' if r['flips'] else 'did not flip'} "
                                                  f"at {r['cond']}"))
    for p in d["powerup"]:
        out.append(("powerup", bool(p["defined"]),
                    f"power-up, {p.get('first')} first, {p.get('cond')}: state "
                    f"{'defined' if p['defined'] else 'NOT defined'} (PH max {_fmt(p.get('ph_max_V'))} V, "
                    f"PHB min {_fmt(p.get('phb_min_after_V'))} V)"))
    for r in d["clock_fast"] + d.get("clock_tr", []):
        ok, msg = b.check_frequency(r)
        out.append(("frequency", ok, f"{r['cond']}: {msg}"))
    return out


def judge(d: dict) -> list[tuple[str, bool, str]]:
    """(row or check, ok, message) for every measured row and every failed check."""
    return [(v["id"], bool(v["ok"]), f"{v['msg']} [{v['note']}]") for v in verdicts(d) if v["ok"] is not None] + \
        [c for c in checks(d) if not c[1]]


def _fmt(x, n=3):
    return "-" if x is None else f"{x:.{n}g}"


def write(d: dict, out_md: Path, plots: Path | None) -> str:
    intro = ["Generated by `python -m blocks.clocks.datasheet" + (" --long" if d["form"] == "long" else "") +
             "`; do not edit. Design notes: `blocks/clocks/README.md`. Every figure below was measured by the "
             "benches in `blocks/clocks/benches.py` (ngspice 45, trimmed combined sky130 models, hd cells "
             "from the kit SPICE); no Monte Carlo (no seed): corners and supplies only.", "",
             f"MCLK {b.MCLK_HZ / 1e6:g} MHz, divide by {2 ** b.STAGES}, load {b.LOAD * 1e12:g} pF per 3.3 V "
             f"output (2 pF variant where stated). Each row is judged on its worst value (min/typ/max over "
             f"the conditions measured; typ = tt 27 C, 1.8/3.3 V).", ""]
    cs = checks(d)
    L = ["## Checks", "", f"{sum(ok for _, ok, _ in cs)} of {len(cs)} checks pass (shifter flips, power-up "
         "state defined, divide ratio)."] + [f"- FAIL {n}: {m}" for n, ok, m in cs if not ok]
    L += ["", "## Clock path over one chop period", "",
          "| model | condition | f_chop (kHz) | PH1 high (us) | PH2 high (us) | duty error (%) | "
          "non-overlap (ns) | MCLK->PH1 (ns) | I DVDD (uA) | I AVDD (uA) | I MCLK (uA) | PH1 rises |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for kind, runs in (("transistor", d.get("clock_tr", [])), ("fast divider", d["clock_fast"]),
                       ("fast divider, 2 pF", d.get("clock_fast_heavy", []))):
        for r in runs:
            L.append(f"| {kind} | {r['cond']} | {r['f_chop_Hz'] / 1e3:.6g} | {_fmt(r.get('t_ph1_high_us'), 6)} | "
                     f"{_fmt(r.get('t_ph2_high_us'), 6)} | {_fmt(r.get('duty_error_pct'), 2)} | "
                     f"{_fmt(r.get('nonoverlap_min_ns'), 4)} | {_fmt(r.get('t_mclk_to_ph1_ns'))} | "
                     f"{_fmt(r.get('i_dvdd_uA')) if kind == 'transistor' else 'n/a'} | {_fmt(r.get('i_avdd_uA'))} | "
                     f"{_fmt(r.get('i_mclk_uA')) if kind == 'transistor' else 'n/a'} | "
                     f"{r['ph1_rises']}/{r['ph1_rises_expected']} |")
    L += ["", "The fast divider draws no supply current (XSPICE digital); its AVDD figure is the "
          "transistor-level shifters'. Duty of each phase: 63/128 = 49.2 % by design.", "",
          "## Planted faults", ""]
    for r, what in ((d["clock_fast_fault"], "fast divider"), (d.get("clock_tr_fault"), "transistor level")):
        if r:
            ok, msg = b.check_frequency(r)
            L.append(f"- Divider with one stage missing (N = 6), {what}, tt: frequency check "
                     f"{'passes (BAD)' if ok else 'fails as it must'}: {msg}.")
    for r in d["ls_fault"]:
        L.append(f"- Pull-downs undersized to {FAULT_WN:g} um (design 4 um) at {r['cond']}: "
                 + (f"flips, delay {_fmt(r['t_pd_rise_ns'])}/{_fmt(r['t_pd_fall_ns'])} ns, static "
                    f"{_fmt(r['i_static_avdd_nA'])} nA" if r["flips"] else
                    f"does not flip (static AVDD current {_fmt(r['i_static_avdd_nA'] / 1e3)} uA): the check fails as it must"))
    if d.get("ls_sweep"):
        L += ["", "Pull-down width sweep (0.5 pF; propagation delay rise/fall, or 'no flip'):", "",
              "| W pull-down (um) | " + " | ".join(str(b.NOMINAL) if c == b.NOMINAL.label else str(b.SLOW)
                                                  for c in (b.NOMINAL.label, b.SLOW.label)) + " |",
              "|---|---|---|"]
        for w in SWEEP_WN:
            cells = []
            for c in (b.NOMINAL.label, b.SLOW.label):
                r = next(x for x in d["ls_sweep"] if x["wn"] == w and x["corner"] == c)
                cells.append(f"{r['t_pd_rise_ns']:.3g} / {r['t_pd_fall_ns']:.3g} ns" if r["flips"] else "no flip")
            L.append(f"| {w:g} | " + " | ".join(cells) + " |")
    c = d["compare"]
    L += ["", "## Fast model against the transistor-level path", "",
          f"- N = 3 window (2.5 chop periods, tt 27 C): edge counts equal: {c['edge_counts_equal']}, largest "
          f"PH* edge-time difference {c['max_edge_diff_ns']:.3g} ns (tolerance {c['tol_ns']} ns): "
          f"{'agree' if c['agree'] else 'DISAGREE'}."]
    if d.get("compare7"):
        c = d["compare7"]
        L.append(f"- N = 7 over one chop period (tt 27 C): edge counts equal: {c['edge_counts_equal']}, "
                 f"largest difference {c['max_edge_diff_ns']:.3g} ns: {'agree' if c['agree'] else 'DISAGREE'}.")
    if d.get("compare7_conds"):
        L += ["", "Agreement over corners (N = 7, one chop period; the fast model's clock-to-output is "
              "calibrated at tt 27 C 1.8 V and not re-timed per corner):", "",
              "| condition | edge counts equal | largest PH* edge difference (ns) | MCLK->PH1 transistor (ns) | "
              "MCLK->PH1 fast (ns) | within 0.5 ns |", "|---|---|---|---|---|---|"]
        for c in d["compare7_conds"]:
            L.append(f"| {c['cond']} | {c['edge_counts_equal']} | {c['max_edge_diff_ns']:.3g} | "
                     f"{_fmt(c['tr_mclk_to_ph1_ns'])} | {_fmt(c['fast_mclk_to_ph1_ns'])} | "
                     f"{'yes' if c['agree'] else '**no**'} |")
    if d.get("ls_pex"):
        L += ["", "## Level shifter after extraction (C-only, Magic; 0.5 pF load)", "",
              f"Layout ls_1v8_3v3: {d['ls_area_um2']:.0f} um2 (guard ring included). Schematic / extracted:", "",
              "| condition | t_pd rise (ns) | t_pd fall (ns) | 10-90 rise (ns) | 10-90 fall (ns) | static AVDD (nA) |",
              "|---|---|---|---|---|---|"]
        for pre, post in zip(d["ls_pre"], d["ls_pex"]):
            cell = lambda k: (f"{_fmt(pre.get(k))} / {_fmt(post.get(k))}" if pre["flips"] and post["flips"]
                              else "no flip")
            L.append(f"| {pre['cond']} | {cell('t_pd_rise_ns')} | {cell('t_pd_fall_ns')} | {cell('t_rise_ns')} | "
                     f"{cell('t_fall_ns')} | {_fmt(pre['i_static_avdd_nA'])} / {_fmt(post['i_static_avdd_nA'])} |")
    if d.get("clockcell"):
        c = d["clockcell"]
        L += ["", "## Clock cell layout (chop_clk)", "",
              f"- area {c['area_mm2'] * 1e6:.0f} um2 (outer guard ring included); Magic drc(full) {c['drc_magic']} "
              f"errors, KLayout kit deck (feol, beol, offgrid) {c['drc_klayout']} errors; LVS (hierarchical, hd cells "
              f"at their own level): {'match' if c['lvs_pass'] else 'FAIL'}; guard-ring structure: {c['structure']}."]
    L += ["", "## Level shifter (one ls_1v8_3v3)", "",
          "| condition | load (pF) | t_pd rise (ns) | t_pd fall (ns) | 10-90 rise (ns) | 10-90 fall (ns) | "
          "OUT/OUTB skew (ns) | static AVDD (nA) | static DVDD (nA) | Q/cycle AVDD (pC) |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    allls = [(r, b.LOAD) for r in d["ls"]] + [(r, b.LOAD_HEAVY) for r in d["ls_heavy"]]
    if d["form"] == "long":       # 270 rows: the worst of each column per load, then the extremes
        for load in (b.LOAD, b.LOAD_HEAVY):
            sel = [r for r, l in allls if l == load and r["flips"]]
            for key in ("t_pd_rise_ns", "t_pd_fall_ns", "t_rise_ns", "t_fall_ns", "skew_out_outb_ns",
                        "i_static_avdd_nA"):
                r = max(sel, key=lambda x: x[key])
                L.append(_ls_line(r, load, f" (max {key})"))
    else:
        for r, load in allls:
            L.append(_ls_line(r, load))
    L += ["", "## Power-up (chop_clk held in reset: MCLK low, RSTB low; one supply ramped, then the other)", "",
          "| condition | first | ramp (us) | PH1/PH2 max (V) | PH1B/PH2B min after (V) | static AVDD (nA) | "
          "static DVDD (nA) | defined |",
          "|---|---|---|---|---|---|---|---|"]
    for p in d["powerup"]:
        L.append(f"| {p['cond']} | {p['first']} | {p.get('ramp_us', 10):g} | {p['ph_max_V']:.3g} | {p['phb_min_after_V']:.4g} | "
                 f"{p['i_static_avdd_nA']:.3g} | {p['i_static_dvdd_nA']:.3g} | {p['defined']} |")
    if plots:
        _plots(d, plots)
    DS.write(out_md, f"chop_clk datasheet ({d['form']} form)", intro, verdicts(d), "Specification rows",
             [L], plots)
    DS.runtime_log(BUILD / "clocks/runtime.log", "clocks", d["form"],
                   {**d["timing"], **{f"clock_tr {r['cond']} N={r['stages']}": r.get("wall_s", 0)
                                      for r in d.get("clock_tr", []) + [d.get("clock_tr_fault") or {}] if r}})
    return out_md.read_text()


def _ls_line(r, load, note=""):
    if not r["flips"]:
        return f"| {r['cond']}{note} | {load * 1e12:g} | does not flip | | | | | {r['i_static_avdd_nA']:.3g} | | |"
    return (f"| {r['cond']}{note} | {load * 1e12:g} | {r['t_pd_rise_ns']:.3g} | {r['t_pd_fall_ns']:.3g} | "
            f"{r['t_rise_ns']:.3g} | {r['t_fall_ns']:.3g} | {r['skew_out_outb_ns']:.3g} | "
            f"{r['i_static_avdd_nA']:.3g} | {r['i_static_dvdd_nA']:.3g} | {r['q_cycle_avdd_pC']:.3g} |")


def _plots(d: dict, folder: Path):
    from cpelab import plots
    folder.mkdir(parents=True, exist_ok=True)
    label = "transistor" if d.get("clock_tr") else "fast"
    run = b.OUT / (f"clk_{'tr' if d.get('clock_tr') else 'fast'}_N7_{b.NOMINAL.label}_0.5pF")
    tab = read_table(run / "clk.txt")
    t = tab[:, 0]
    r = (d.get("clock_tr") or d["clock_fast"])[0]
    f1 = r["_edges"]["PH1"][1][0]
    fig, ax = plots.figure(1, 2, figsize=(10, 3.4))
    for a, (t0, t1) in zip(ax, ((0, t[-1]), (f1 - 0.3e-6, f1 + 1.1e-6))):
        w = (t >= t0) & (t <= t1)
        for col, name in ((4, "PH1"), (6, "PH2"), (5, "PH1B")):
            a.plot(t[w] * 1e6, tab[w, col], label=name)
        a.set_xlabel("time (us)")
        a.set_ylabel("V")
    ax[0].set_title(f"chop_clk, {label}, tt 27 C, one chop period")
    ax[1].set_title("PH1 fall -> PH2 rise (non-overlap)")
    ax[1].legend(fontsize=7)
    plots.save(fig, folder / "phases.png")
    fig, ax = plots.figure(figsize=(6, 3.4))
    for load, key, m in ((b.LOAD, "ls", "o"), (b.LOAD_HEAVY, "ls_heavy", "s")):
        rs = [x for x in d[key] if x["flips"]]
        ax.plot([x["t_pd_rise_ns"] for x in rs], [x["t_rise_ns"] for x in rs], m, ms=3,
                label=f"{load * 1e12:g} pF, rise")
        ax.plot([x["t_pd_fall_ns"] for x in rs], [x["t_fall_ns"] for x in rs], m, ms=3, mfc="none",
                label=f"{load * 1e12:g} pF, fall")
    ax.set_xlabel("propagation delay (ns)")
    ax.set_ylabel("10-90 % edge (ns)")
    ax.set_title(f"ls_1v8_3v3 over {len(d['ls'])} conditions")
    ax.legend(fontsize=7)
    plots.save(fig, folder / "shifter.png")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true")
    ap.add_argument("--reuse", action="store_true", help="reuse cached transistor-level chop periods")
    ap.add_argument("--workers", type=int, default=3)
    a = ap.parse_args(argv)
    d = collect(a.long, fresh=not a.reuse, workers=a.workers)
    if a.long:
        md, pl = HERE / "datasheet.md", HERE / "plots"
    else:
        md, pl = BUILD / "clocks/datasheet/datasheet.md", BUILD / "clocks/datasheet/plots"
    (md.parent).mkdir(parents=True, exist_ok=True)
    (BUILD / "clocks").mkdir(parents=True, exist_ok=True)
    slim = json.loads(json.dumps(d, default=float))
    for r in slim.get("clock_tr", []) + slim["clock_fast"] + slim.get("clock_fast_heavy", []):
        r.pop("_edges", None)
    (BUILD / f"clocks/datasheet_{d['form']}.json").write_text(json.dumps(slim, indent=1, default=float))
    write(d, md, pl)
    DS.print_verdicts(verdicts(d))
    fails = [m for _, ok, m in judge(d) if not ok]
    for m in fails:
        print("FAIL", m, file=sys.stderr)
    print(md)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
