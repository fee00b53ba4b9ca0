"""Filter datasheet: runs every filter bench, judges the flt_* rows of spec/spec.yaml, writes markdown + plots
through the house writer (cpelab.datasheet).

    python -m blocks.filter.datasheet            short (CI) form -> build/filter/datasheet/
    python -m blocks.filter.datasheet --long     long form       -> blocks/filter/datasheet.md, plots/
    (also: make filter-short, make filter; python -m cpelab.blocks filter datasheet [--long])

Short form: tt 27 C, hh -40 C, ll 85 C (the element's extreme Ca conditions, so the filter's
extreme cut-offs).  Long form: tt ss ff sf fs hh ll x -40/27/85 C.  Both: series 0/0.7 V and bulk
0.9 V at every condition, the tt 27 C tuning curve, 30 fixed-seed mismatch samples (tt_mm 27 C), THD,
noise.  Run times go to build/filter/runtime.log.  Exit status 1 when any limit row fails.
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

from cpelab import datasheet as DSW
from cpelab import spec
from cpelab.spice import BUILD

from . import benches as B
from .design import decade_tradeoff, design

HERE = Path(__file__).resolve().parent
ROWS = ("flt_slope", "flt_cutoff", "flt_tune_series", "flt_tune_bulk", "flt_passband_gain", "flt_supply",
        "flt_elem_phase_hf")
RUNTIME_LOG = BUILD / "filter/runtime.log"


def benches_for(long: bool, mc_n: int = 30) -> list:
    conds = B.LONG if long else B.SHORT
    return [B.AC.with_(conditions=conds), B.TUNE, B.mc(mc_n), B.THD, B.NOISE, B.elem_hf(conds)]


def collect(long: bool = False, mc_n: int = 30, log=None, dut=None) -> dict:
    """Every bench of the datasheet in one parallel batch (cpelab.bench.run)."""
    d = design()
    bs = benches_for(long, mc_n)
    t0 = time.time()
    jobs, spans = [], []
    for b in bs:
        js = b.jobs(dut=None if b.name == "elem_hf" else dut)   # elem_hf: the element's own netlist
        spans.append((b, len(jobs), len(jobs) + len(js)))
        jobs += js
    wds = B.run(jobs, log=log)
    m = {b.name: b.measure(b, wds[i:j]) for b, i, j in spans}
    bias = {n: (s, b) for n, s, b in B.CASES}
    ac = {(c, t, *bias[lab]): x for (c, t, lab), x in m["ac"].items()}
    return {"design": d, "corners": list(bs[0].conditions), "ac": ac, "mc": m["mc"]["runs"], "mc_n": mc_n,
            "thd": m["thd"], "noise": m["noise"]["rn"], "noise_kit": m["noise"]["kit"],
            "timing": {"all benches (one batch)": time.time() - t0}, "long": long, "sweep": m["tune"],
            "elem_hf": m["elem_hf"]}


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
    for x in data["elem_hf"]:
        lab = f"{x['corner']} {x['temp']} C, {x['case']}"
        vals["flt_elem_phase_hf"] += [(lab, x["ph_min"]), (lab, x["ph_max"])]
    return vals


def verdicts(data: dict) -> list[dict]:
    """cpelab.datasheet verdicts: judged on the lowest and highest value; the note names their conditions."""
    rows = spec.load()
    out = []
    for rid, v in row_values(data).items():
        nums = [x for _, x in v]
        tt = [x for lab, x in v if lab.startswith("tt 27 C")]
        lo, hi = min(v, key=lambda p: p[1]), max(v, key=lambda p: p[1])
        if any(not math.isfinite(x) for x in nums):
            bad = [lab for lab, x in v if not math.isfinite(x)]
            out.append({**DSW.verdict(rows, rid, [0.0], float("nan"), [0.0]), "ok": False, "min": None, "max": None,
                        "msg": f"{rid}: not measurable at {bad[0]} (no -3 dB crossing)"})
            continue
        vd = DSW.verdict(rows, rid, nums, tt[0] if tt else float("nan"), [lo[1], hi[1]],
                         note=f"min at {lo[0]}, max at {hi[0]}")
        vd["msg"] += f" [min at {lo[0]}; max at {hi[0]}]"
        out.append(vd)
    return out


def judge(data: dict) -> tuple[bool, list[dict], list[str]]:
    v = verdicts(data)
    return not DSW.failed(v), v, [x["msg"] for x in v]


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


def intro(data: dict) -> list[str]:
    d = data["design"]
    return [f"{'Long' if data['long'] else 'Short'} form, generated by `python -m blocks.filter.datasheet"
            f"{' --long' if data['long'] else ''}`; every figure was measured by the benches in `blocks/filter/tb/` "
            "(declared in `blocks/filter/benches.py`) on the transistor-level netlist generated by "
            "`blocks.filter.netlist` (the course's element through the registry, res_xhigh_po, cap_mim_m3_1, "
            "pfet_g5v0d10v5), combined sky130 models trimmed per corner (`cpelab.models`, keep nfet and pfet "
            "g5v0d10v5).", "",
            f"Bench conditions: VDD 3.3 V; source 50 Ohm, 1 V AC on its DC level (the series bias); {B.vb_drive()[1]}; "
            "load 1 pF.", "",
            "## Design (blocks/filter/design.py)", "", d.table(), "",
            f"Closed form (ideal element): slope over {B.SLOPE_BAND[0] / 1e3:.0f} kHz-{B.SLOPE_BAND[1] / 1e6:.0f} MHz "
            f"{d.slope(*B.SLOPE_BAND):.2f} dB/dec, over 100 kHz-1 MHz {d.slope(1e5, 1e6):.2f} dB/dec, over "
            f"10-100 kHz {d.slope(1e4, 1e5):.2f} dB/dec; phase at 1 MHz {float(d.phase_deg([1e6])[0]):.1f} deg.", "",
            "Where the fitted decade can go (closed form, README.md \"Where the slope is fitted\"): the decade 10-100 kHz "
            "(top of the element's specified band) against the cut-off; Rp parallel to the CPE models the element's DC resistance.", "",
            "| fc (Hz) | f_a (Hz) | slope 10-100 kHz, ideal element | slope, Rp parallel CPE | pass band Rp/(Rp+Ra) (dB) | fc in 1-100 kHz |",
            "|---|---|---|---|---|---|"] + [
            f"| {r['fc']:.0f} | {r['fa']:.0f} | {r['slope']:.2f} | {r['slope_rp']:.2f} | {r['pass_db']:.2f} | "
            f"{'yes' if r['fc_in_band'] else 'no'} |" for r in decade_tradeoff(d.ca)] + [""]


def sections(data: dict) -> list[list[str]]:
    d = data["design"]
    ac = data["ac"]
    L = ["## Conditions", "",
         "fc = absolute -3.01 dB point; fc rel = 3 dB below the 100 Hz gain (information); slope over "
         f"{B.SLOPE_BAND[0] / 1e3:.0f} kHz-{B.SLOPE_BAND[1] / 1e6:.0f} MHz (row), 100 kHz-1 MHz and 10-100 kHz "
         "(the element's specified band; information, README.md \"Where the slope is fitted\").  "
         "Corner names are the library's section labels (kit-notes: its sf/fs labels are the reverse of the "
         "header's words by measured Id).", "",
         "| corner | T (C) | bias | gain (dB) | fc (kHz) | fc rel (kHz) | slope (dB/dec) | slope 0.1-1 MHz | slope 10-100 kHz | gain at 100 kHz (dB) | phase 1 MHz (deg) | IDD (uA) | V(X) / V(Y) / V(OUT) DC (V) |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (c, t) in data["corners"]:
        for key, lab in (((c, t, 0.0, 0.0)), "0 V"), (((c, t, 0.7, 0.0)), "series 0.7 V"), (((c, t, 0.0, 0.9)), "bulk 0.9 V"):
            m = ac[key]
            L.append(f"| {c} | {t} | {lab} | {m['gain_db']:.3f} | {m['fc'] / 1e3:.3f} | {m['fc_rel'] / 1e3:.3f} | "
                     f"{m['slope']:.2f} | {m['slope_near']:.2f} | {m['slope_elem']:.2f} | {m['att_100k']:.1f} | "
                     f"{m['phase_1M']:.1f} | {m['idd_uA']:.2f} | {m['vx']:.3f} / {m['vy']:.3f} / {m['vout']:.3f} |")
    T = ["## Tuning (tt 27 C)", "",
         "Series bias = the source's DC level (the element sees it through the divider Rp/(Ra+Rp), column V(X)); "
         "bulk through 10 kOhm.", "",
         "| series (V) | bulk (V) | V(X) (V) | fc (kHz) | fc(0)/fc | slope (dB/dec) | gain (dB) |", "|---|---|---|---|---|---|---|"]
    f0 = data["sweep"][0][2]["fc"]
    for vs, vb, m in data["sweep"]:
        T.append(f"| {vs:.1f} | {vb:.1f} | {m['vx']:.3f} | {m['fc'] / 1e3:.3f} | {f0 / m['fc']:.3f} | {m['slope']:.2f} | {m['gain_db']:.3f} |")
    mc = data["mc"]
    arr = lambda k: np.array([m[k] for m in mc])
    M = [f"## Mismatch (tt_mm, 27 C, 0 V)", "",
         f"Seed {B.MC_SEED}, {data['mc_n']} samples (copies of the filter in one netlist, every device draws its own mismatch).", "",
         "| quantity | mean | sigma | min | max |", "|---|---|---|---|---|"]
    for k, lab, sc in (("fc", "fc (kHz)", 1e-3), ("slope", "slope (dB/dec)", 1), ("gain_db", "gain (dB)", 1)):
        a = arr(k) * sc
        M.append(f"| {lab} | {a.mean():.3f} | {a.std(ddof=1):.3f} | {a.min():.3f} | {a.max():.3f} |")
    fails = []
    rows = spec.load()
    for i, m in enumerate(mc):
        for rid, v in (("flt_slope", m["slope"]), ("flt_cutoff", m["fc"] / 1e3), ("flt_passband_gain", m["gain_db"])):
            if not rows[rid].judge(v)[0]:
                fails.append(f"sample {i}: {rows[rid].judge(v)[1]}")
    M += ["", f"Mismatch samples outside a row: {len(fails)}" + ("" if not fails else ": " + "; ".join(fails[:5]))]
    H = ["## Distortion (tt 27 C, 1 kHz, source DC 0 V)", "", "| amplitude (mV) | output fundamental (mV) | THD (%) | H2 (%) | H3 (%) |",
         "|---|---|---|---|---|"]
    for a, m in data["thd"]:
        H.append(f"| {a * 1e3:.0f} | {m['fund_mV']:.2f} | {m['thd_pct']:.4f} | {m['h2_pct']:.4f} | {m['h3_pct']:.4f} |")
    n, nk = data["noise"], data["noise_kit"]
    N = ["## Noise (tt 27 C, source 50 Ohm)", "",
         "| | out at 100 Hz (nV/rtHz) | out at 1 kHz (nV/rtHz) | input-referred at 1 kHz (nV/rtHz) | out total 10 Hz-10 MHz (uV rms) |",
         "|---|---|---|---|---|",
         f"| res_xhigh_po body noise on (noisy=1) | {n['out_100_nV']:.1f} | {n['out_1k_nV']:.1f} | {n['in_1k_nV']:.1f} | {n['out_total_uV']:.2f} |",
         f"| kit model as is (body noiseless in ngspice) | {nk['out_100_nV']:.1f} | {nk['out_1k_nV']:.1f} | {nk['in_1k_nV']:.1f} | {nk['out_total_uV']:.2f} |",
         "", f"kT/(Cb+CL) alone: {math.sqrt(1.380649e-23 * 300.15 / (d.cb + d.cl)) * 1e6:.1f} uV rms."]
    E = ["## The element over the fitted decade", "",
         "The element block's own corner bench (its deck and netlist, through the registry), phase of Z over "
         f"{B.SLOPE_BAND[0] / 1e3:.0f} kHz-{B.SLOPE_BAND[1] / 1e6:.0f} MHz (row flt_elem_phase_hf) beside its "
         "specified band 1-100 kHz (elem_phase); cases: s0 = 0 V, s07 = series 0.7 V, b09 = bulk 0.9 V.", "",
         "| corner | T (C) | case | phase 1-100 kHz (deg) | phase 0.4-4 MHz (deg) |", "|---|---|---|---|---|"]
    for x in data["elem_hf"]:
        E.append(f"| {x['corner']} | {x['temp']} | {x['case']} | {x['band_min']:.2f} .. {x['band_max']:.2f} | "
                 f"{x['ph_min']:.2f} .. {x['ph_max']:.2f} |")
    return [L, T, E, M, H, N]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true")
    ap.add_argument("--out", type=Path)
    a = ap.parse_args(argv)
    out = a.out or (HERE if a.long else BUILD / "filter/datasheet")
    t0 = time.time()
    data = collect(a.long, log=lambda s: print(s, flush=True))
    v = verdicts(data)
    plots(data, out / "plots")
    md = DSW.write(out / "datasheet.md", f"frac_lpf datasheet ({'long' if a.long else 'short'} form)", intro(data),
                   v, "Specification rows", sections(data), out / "plots", typ_label="typ (tt 27 C)")
    data["timing"]["total"] = time.time() - t0
    DSW.runtime_log(RUNTIME_LOG, "filter", "long" if a.long else "short", data["timing"])
    DSW.print_verdicts(v)
    print(f"datasheet: {md}; run times: {RUNTIME_LOG}")
    return 1 if DSW.failed(v) else 0


if __name__ == "__main__":
    sys.exit(main())
