"""Filter datasheet: runs every bench, judges the flt_* rows of spec/spec.yaml, writes markdown + plots.

    python -m blocks.filter.datasheet            short (CI) form -> build/filter/datasheet/
    python -m blocks.filter.datasheet --long     long form       -> blocks/filter/datasheet.md, plots/

Short form: tt 27 C, hh -40 C, ll 85 C (the element's extreme Ca conditions, so the filter's
extreme cut-offs).  Long form: tt ss ff sf fs hh ll x -40/27/85 C.  Both: series 0/0.7 V and bulk
0.9 V at every condition, 30 fixed-seed mismatch samples (tt_mm 27 C), THD, noise.
Exit status 1 when any limit row fails.
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

from cpelab import spec

from . import bench as B
from .design import design

HERE = Path(__file__).resolve().parent
ROWS = ("flt_slope", "flt_cutoff", "flt_tune_series", "flt_tune_bulk", "flt_passband_gain", "flt_supply")


def collect(long: bool = False, mc_n: int = 30) -> dict:
    d = design()
    corners = B.LONG_CORNERS if long else B.SHORT_CORNERS
    timing = {}
    t0 = time.time()
    jobs = B.conditions(corners)
    wds = B.run(jobs)
    timing["ac (corners x tuning)"] = time.time() - t0
    res = {}
    for j, w in zip(jobs, wds):
        c, t = j.corner, j.params["TEMP"]
        res[(c, t, j.params["VSER"], j.params["VBULK"])] = B.measure_ac(w)
    t0 = time.time()
    sweep = [B.ac_job(vser=round(0.1 * k, 1), tag="sw_") for k in range(8)] + \
            [B.ac_job(vbulk=round(0.1 * k, 1), tag="sw_") for k in range(1, 10)]
    sweep_res = [(j.params["VSER"], j.params["VBULK"], B.measure_ac(w)) for j, w in zip(sweep, B.run(sweep))]
    timing["tuning sweep (tt 27 C)"] = time.time() - t0
    t0 = time.time()
    extra = [B.mc_job(mc_n), B.thd_job(0.05), B.thd_job(0.1), B.noise_job(rnoise=True), B.noise_job(rnoise=False)]
    wx = B.run(extra)
    timing["mc + thd + noise"] = time.time() - t0
    return {"design": d, "corners": corners, "ac": res, "mc": B.measure_mc(wx[0], mc_n), "mc_n": mc_n,
            "thd": [(0.05, B.measure_thd(wx[1], 1e3)), (0.1, B.measure_thd(wx[2], 1e3))],
            "noise": B.measure_noise(wx[3]), "noise_kit": B.measure_noise(wx[4]), "timing": timing, "long": long,
            "sweep": sweep_res}


def row_values(data: dict) -> dict[str, list[tuple[str, float]]]:
    """Every measured value of each row with its condition label."""
    ac = data["ac"]
    vals = {r: [] for r in ROWS}
    for (c, t) in data["corners"]:
        base, ser, blk = ac[(c, t, 0.0, 0.0)], ac[(c, t, 0.7, 0.0)], ac[(c, t, 0.0, 0.9)]
        lab = f"{c} {t} C"
        for m, cond in ((base, "0 V"), (ser, "series 0.7 V"), (blk, "bulk 0.9 V")):
            vals["flt_slope"].append((f"{lab}, {cond}", m["slope"]))
            vals["flt_passband_gain"].append((f"{lab}, {cond}", m["gain_db"]))
            vals["flt_supply"].append((f"{lab}, {cond}", m["idd_uA"]))
        vals["flt_cutoff"].append((lab, base["fc"] / 1e3))
        vals["flt_tune_series"].append((lab, base["fc"] / ser["fc"]))
        vals["flt_tune_bulk"].append((lab, base["fc"] / blk["fc"]))
    return vals


def judge(data: dict) -> tuple[bool, list[list[str]], list[str]]:
    rows = spec.load()
    vals = row_values(data)
    table, msgs, ok_all = [], [], True
    for rid in ROWS:
        row = rows[rid]
        v = vals[rid]
        nums = [x for _, x in v]
        typ = v[0][1]      # first entry: tt 27 C (short and long forms both start there... see below)
        tt = [x for lab, x in v if lab.startswith("tt 27 C")]
        typ = tt[0] if tt else float("nan")
        worst_ok, worst_msg = True, ""
        for lab, x in v:
            ok, msg = row.judge(x)
            if not ok:
                worst_ok = False
                worst_msg = f"{msg} [{lab}]"
                break
        if worst_ok:
            far = min(v, key=lambda p: min(abs(p[1] - (row.lo if row.lo is not None else math.inf)),
                                           abs(p[1] - (row.hi if row.hi is not None else math.inf))))
            worst_msg = row.judge(far[1])[1] + f" [closest to a limit: {far[0]}]"
        ok_all &= worst_ok
        table.append([rid, row.brief, row.limit_text(), f"{min(nums):.3f}", f"{typ:.3f}", f"{max(nums):.3f}",
                      "PASS" if worst_ok else "FAIL"])
        msgs.append(worst_msg)
    return ok_all, table, msgs


def plots(data: dict, out: Path) -> list[str]:
    from cpelab.plots import figure, save
    d = data["design"]
    ac = data["ac"]
    names = []
    m0 = ac[("tt", 27, 0.0, 0.0)]
    f = m0["f"]
    fig, (a1, a2) = figure(2, 1, figsize=(7, 6), sharex=True)
    for key, lab in (((("tt", 27, 0.0, 0.0)), "filter, 0 V"), ((("tt", 27, 0.7, 0.0)), "series 0.7 V"),
                     ((("tt", 27, 0.0, 0.9)), "bulk 0.9 V")):
        m = ac[key]
        a1.semilogx(m["f"], 20 * np.log10(np.abs(m["h"])), label=lab)
        a2.semilogx(m["f"], np.degrees(np.unwrap(np.angle(m["h"]))), label=lab)
    a1.semilogx(f, d.magnitude_db(f), "k--", label="closed form (ideal element)")
    a2.semilogx(f, d.phase_deg(f), "k--")
    a1.axvspan(*B.SLOPE_BAND, color="0.9")
    a1.set_ylabel("|H| (dB)"); a1.set_ylim(-110, 5); a1.legend(fontsize=8); a1.grid(True, which="both", alpha=.3)
    a2.set_ylabel("phase (deg)"); a2.set_xlabel("f (Hz)"); a2.grid(True, which="both", alpha=.3)
    a1.set_title("order-1.5 low-pass, tt 27 C (slope fit band shaded)")
    save(fig, out / "bode.png"); names.append("bode.png")
    fig, ax = figure(figsize=(7, 4))
    for (c, t) in data["corners"]:
        m = ac[(c, t, 0.0, 0.0)]
        ax.semilogx(m["f"], 20 * np.log10(np.abs(m["h"])), lw=0.8, label=f"{c} {t} C")
    ax.set_xlim(1e3, 1e5); ax.set_ylim(-25, 1); ax.grid(True, which="both", alpha=.3)
    ax.set_xlabel("f (Hz)"); ax.set_ylabel("|H| (dB)"); ax.set_title("corners, 0 V")
    if len(data["corners"]) <= 9:
        ax.legend(fontsize=7)
    save(fig, out / "corners.png"); names.append("corners.png")
    fig, ax = figure(figsize=(6, 3.5))
    ax.hist([m["fc"] / 1e3 for m in data["mc"]], bins=12)
    ax.set_xlabel("cut-off (kHz)"); ax.set_title(f"mismatch, {data['mc_n']} samples, seed {B.MC_SEED}")
    save(fig, out / "mc_fc.png"); names.append("mc_fc.png")
    return names


def markdown(data: dict, ok: bool, table, msgs, plot_names) -> str:
    d = data["design"]
    ac = data["ac"]
    L = [f"# frac_lpf datasheet ({'long' if data['long'] else 'short'} form)", "",
         f"Generated by `python -m blocks.filter.datasheet{' --long' if data['long'] else ''}`; every figure was "
         "measured by the benches in `blocks/filter/tb/` on the transistor-level netlist generated by "
         "`blocks.filter.netlist` (the course's element from `cpelab.netlist.element_netlist()`, res_xhigh_po, "
         "cap_mim_m3_1, pfet_g5v0d10v5), combined sky130 models trimmed per corner (`blocks.filter.models`).", "",
         "Bench conditions: VDD 3.3 V; source 50 Ohm, 1 V AC on its DC level (the series bias); VB through 10 kOhm "
         "and AC-grounded by 1 uF (bench elements, off-chip in use); load 1 pF.", "",
         "## Design (blocks/filter/design.py)", "", d.table(), "",
         f"Closed form (ideal element): slope over {B.SLOPE_BAND[0] / 1e3:.0f} kHz-{B.SLOPE_BAND[1] / 1e6:.0f} MHz "
         f"{d.slope(*B.SLOPE_BAND):.2f} dB/dec, over 100 kHz-1 MHz {d.slope(1e5, 1e6):.2f} dB/dec; phase at 1 MHz "
         f"{float(d.phase_deg([1e6])[0]):.1f} deg.", "",
         "## Specification rows", "", "| row | brief | limit | min | typ (tt 27 C) | max | result |",
         "|---|---|---|---|---|---|---|"]
    L += ["| " + " | ".join(r) + " |" for r in table]
    L += ["", "Messages:", ""] + [f"- {m}" for m in msgs]
    L += ["", "## Conditions", "",
          "fc = absolute -3.01 dB point; fc rel = 3 dB below the 100 Hz gain (information); slope over "
          f"{B.SLOPE_BAND[0] / 1e3:.0f} kHz-{B.SLOPE_BAND[1] / 1e6:.0f} MHz (row) and 100 kHz-1 MHz (information).  "
          "Corner names are the library's section labels (kit-notes: its sf/fs labels are the reverse of the "
          "header's words by measured Id).", "",
          "| corner | T (C) | bias | gain (dB) | fc (kHz) | fc rel (kHz) | slope (dB/dec) | slope 0.1-1 MHz | phase 1 MHz (deg) | IDD (uA) | V(X) / V(Y) / V(OUT) DC (V) |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (c, t) in data["corners"]:
        for key, lab in (((c, t, 0.0, 0.0)), "0 V"), (((c, t, 0.7, 0.0)), "series 0.7 V"), (((c, t, 0.0, 0.9)), "bulk 0.9 V"):
            m = ac[key]
            L.append(f"| {c} | {t} | {lab} | {m['gain_db']:.3f} | {m['fc'] / 1e3:.3f} | {m['fc_rel'] / 1e3:.3f} | "
                     f"{m['slope']:.2f} | {m['slope_near']:.2f} | {m['phase_1M']:.1f} | {m['idd_uA']:.2f} | "
                     f"{m['vx']:.3f} / {m['vy']:.3f} / {m['vout']:.3f} |")
    L += ["", "## Tuning (tt 27 C)", "",
          "Series bias = the source's DC level (the element sees it through the divider Rp/(Ra+Rp), column V(X)); "
          "bulk through 10 kOhm.", "",
          "| series (V) | bulk (V) | V(X) (V) | fc (kHz) | fc(0)/fc | slope (dB/dec) | gain (dB) |", "|---|---|---|---|---|---|---|"]
    f0 = data["sweep"][0][2]["fc"]
    for vs, vb, m in data["sweep"]:
        L.append(f"| {vs:.1f} | {vb:.1f} | {m['vx']:.3f} | {m['fc'] / 1e3:.3f} | {f0 / m['fc']:.3f} | {m['slope']:.2f} | {m['gain_db']:.3f} |")
    mc = data["mc"]
    arr = lambda k: np.array([m[k] for m in mc])
    L += ["", f"## Mismatch (tt_mm, 27 C, 0 V)", "",
          f"Seed {B.MC_SEED}, {data['mc_n']} samples (copies of the filter in one netlist, every device draws its own mismatch).", "",
          "| quantity | mean | sigma | min | max |", "|---|---|---|---|---|"]
    for k, lab, sc in (("fc", "fc (kHz)", 1e-3), ("slope", "slope (dB/dec)", 1), ("gain_db", "gain (dB)", 1)):
        a = arr(k) * sc
        L.append(f"| {lab} | {a.mean():.3f} | {a.std(ddof=1):.3f} | {a.min():.3f} | {a.max():.3f} |")
    fails = []
    rows = spec.load()
    for i, m in enumerate(mc):
        for rid, v in (("flt_slope", m["slope"]), ("flt_cutoff", m["fc"] / 1e3), ("flt_passband_gain", m["gain_db"])):
            if not rows[rid].judge(v)[0]:
                fails.append(f"sample {i}: {rows[rid].judge(v)[1]}")
    L += ["", f"Mismatch samples outside a row: {len(fails)}" + ("" if not fails else ": " + "; ".join(fails[:5]))]
    L += ["", "## Distortion (tt 27 C, 1 kHz, source DC 0 V)", "", "| amplitude (mV) | output fundamental (mV) | THD (%) | H2 (%) | H3 (%) |",
          "|---|---|---|---|---|"]
    for a, m in data["thd"]:
        L.append(f"| {a * 1e3:.0f} | {m['fund_mV']:.2f} | {m['thd_pct']:.4f} | {m['h2_pct']:.4f} | {m['h3_pct']:.4f} |")
    n, nk = data["noise"], data["noise_kit"]
    L += ["", "## Noise (tt 27 C, source 50 Ohm)", "",
          "| | out at 100 Hz (nV/rtHz) | out at 1 kHz (nV/rtHz) | input-referred at 1 kHz (nV/rtHz) | out total 10 Hz-10 MHz (uV rms) |",
          "|---|---|---|---|---|",
          f"| res_xhigh_po body noise on (noisy=1) | {n['out_100_nV']:.1f} | {n['out_1k_nV']:.1f} | {n['in_1k_nV']:.1f} | {n['out_total_uV']:.2f} |",
          f"| kit model as is (body noiseless in ngspice) | {nk['out_100_nV']:.1f} | {nk['out_1k_nV']:.1f} | {nk['in_1k_nV']:.1f} | {nk['out_total_uV']:.2f} |",
          "", f"kT/(Cb+CL) alone: {math.sqrt(1.380649e-23 * 300.15 / (d.cb + d.cl)) * 1e6:.1f} uV rms.", "",
          "## Run time", "", "| bench | s |", "|---|---|"]
    L += [f"| {k} | {v:.1f} |" for k, v in data["timing"].items()]
    L += ["", "## Plots", ""] + [f"![{p[:-4]}](plots/{p})" for p in plot_names]
    L += ["", f"Overall: {'PASS' if ok else 'FAIL'}", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--long", action="store_true")
    ap.add_argument("--out", type=Path)
    a = ap.parse_args(argv)
    out = a.out or (HERE if a.long else B.spice.BUILD / "filter/datasheet")
    data = collect(a.long)
    ok, table, msgs = judge(data)
    names = plots(data, out / "plots")
    out.mkdir(parents=True, exist_ok=True)
    (out / "datasheet.md").write_text(markdown(data, ok, table, msgs, names))
    print(f"{out / 'datasheet.md'}: {'PASS' if ok else 'FAIL'}")
    for m in msgs:
        print(" ", m)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
