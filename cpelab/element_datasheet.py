"""Element datasheet: run every element bench, hold each figure against the spec table.

    python -m cpelab.element_datasheet            # short form (CI): a few minutes on 2 cores
    python -m cpelab.element_datasheet --long     # every corner x temperature (+ cross corners), 30 MC

Short form: tt 27 C plus ss/-40, ll/-40, ff/85, hh/85 C at both series-bias ends and bulk 0.9 V,
5 Monte Carlo samples, THD at 50 and 200 mV only; it writes build/element/datasheet/ (datasheet.md + plots).
Long form: tt ss ff sf fs hh ll and the cross corners ss+hh ff+ll ss+ll ff+hh at -40/27/85 C,
30 Monte Carlo samples; it writes reference/element/datasheet.md and reference/element/plots/.
Both forms then build the layout, run LVS and extract it (cpelab.element_postlayout: C-only; the long
form also R+C) and re-run the impedance, series- and bulk-tuning benches on the extracted netlists at
tt 27 C, hh -40 C and ll 85 C ("After extraction" section, plots/bode_postlayout.png); `elem_area` is
the extracted layout's bounding box.  `--no-postlayout` skips that part.
Exit status 1 if any limit row fails, before or after extraction, or the extracted layout fails LVS
(a row whose figure cannot be measured here, such as the area when no layout has been built, is
printed as not measured and does not fail the run).
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from . import (bench_bulk, bench_corners, bench_impedance, bench_mc, bench_noise, bench_series,
               bench_thd, spec)
from .bench import BAND, run_jobs
from .spice import BUILD, ROOT

REF = ROOT / "reference/element"


def _run(label, jobs, log):
    t0 = time.time()
    log(f"[{time.strftime('%H:%M:%S')}] {label}: {len(jobs)} simulation(s) ...")
    wds = run_jobs(jobs)
    dt = time.time() - t0
    log(f"[{time.strftime('%H:%M:%S')}] {label}: done in {dt:.1f} s")
    return wds, dt


def collect(long: bool = False, element=None, log=print, seed: int = bench_mc.SEED,
            postlayout: bool = True) -> dict:
    conds = bench_corners.conditions(short=not long, cross=long)
    n_mc = 30 if long else 5
    thd_amps = bench_thd.AMPS if long else (0.05, 0.2)
    r: dict = {"long": long, "conds": conds, "n_mc": n_mc, "seed": seed, "times": {}}
    groups = [
        ("impedance", bench_impedance.jobs(element=element) + bench_impedance.jobs(element=element, decoupled=True)
         + bench_impedance.jobs(element=element, pad=True)),
        ("series", bench_series.jobs(element=element)),
        ("bulk", bench_bulk.jobs(element=element)),
        ("corners", bench_corners.jobs(conds, element=element)),
        ("mc", bench_mc.jobs(n_mc, seed, element=element)),
        ("noise", bench_noise.jobs(element=element)),
        ("thd", bench_thd.jobs(element=element, amps=thd_amps)),
    ]
    wd = {}
    for label, jobs in groups:
        wd[label], r["times"][label] = _run(label, jobs, log)
    r["imp"] = bench_impedance.measure(wd["impedance"][0])
    r["imp_dec"] = bench_impedance.measure(wd["impedance"][1])      # information: 1 uF on VB
    r["imp_pad"] = bench_impedance.measure(wd["impedance"][2])      # information: through a pad
    r["series"] = bench_series.measure(wd["series"])
    r["bulk"] = bench_bulk.measure(wd["bulk"])
    r["corners"] = bench_corners.measure(wd["corners"], conds)
    r["mc"] = bench_mc.measure(wd["mc"][0], n_mc)
    r["noise"] = bench_noise.measure(wd["noise"])
    r["thd"] = bench_thd.measure(wd["thd"], amps=thd_amps)
    r["area_est"] = _sizing_area()
    # the GDS under build/ may be of an older sizing: only the post-layout run (which builds the
    # layout of the current sizing) judges the area
    r["area"] = layout_area() if postlayout else (
        None, f"no layout of this sizing (--no-postlayout); estimate from the sizing {r['area_est']:.4f} mm^2")
    r["post"] = None
    if postlayout:
        from . import element_postlayout
        t0 = time.time()
        r["post"] = element_postlayout.run(rc=long, log=log)
        r["times"]["post-layout"] = time.time() - t0
        r["area"] = r["post"]["area"]
    return r


def _sizing_area() -> float:
    from .sizing import element_sizing
    return element_sizing().area_estimate_mm2()


def layout_area():
    """(mm^2, source) from the layout flow's GDS if it has been built, else (None, reason)."""
    try:
        from . import layout_flow
        gds = Path(layout_flow.OUT) / "cpe_element.gds"
        if gds.is_file():
            when = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(gds.stat().st_mtime))
            return layout_flow.bbox_area_mm2(gds), (f"bounding box of {gds.relative_to(ROOT)} "
                                                    f"(built by the layout flow, {when})")
        return None, "no layout built (build/element/layout/cpe_element.gds absent)"
    except Exception as exc:      # the layout flow is another block's; its absence is not a fail
        return None, f"layout flow unavailable: {exc}"


def judge(r: dict) -> list[dict]:
    rows = spec.load()
    # judged: the corners the spec rows name (the library's sections); cross corners are extra
    cs = [c for c in r["corners"] if "+" not in c["corner"]]
    tt = next(c for c in cs if c["corner"] == "tt" and c["temp"] == 27)
    # every in-band phase extreme of every condition, so min/max show the real range
    ph = [c[f"{e}_{s}"] for c in cs for e in ("phmin", "phmax") for s in ("s0", "s07")]
    ca0 = [c["ca_s0"] for c in cs]
    out = []

    def add(rid, values, typ, worst_sides, note=""):
        row = rows[rid]
        results = [row.judge(v) for v in worst_sides]
        ok = all(x[0] for x in results)
        msg = next((m for o, m in results if not o), results[0][1])
        out.append({"id": rid, "row": row, "min": min(values), "typ": typ, "max": max(values),
                    "ok": ok, "msg": msg, "note": note})

    add("elem_phase", ph, tt["ph_s0"], [min(ph), max(ph)],
        f"in-band phase range over {len(cs)} corner/temperature conditions x series bias 0 and 0.7 V "
        "(typ: the tt 27 C phase farthest from -45 deg)")
    add("elem_ca_nominal", ca0, tt["ca_s0"], [min(ca0), max(ca0)], "0 V series and bulk bias")
    rs = [c["ratio_series"] for c in cs]
    add("elem_tune_series", rs, tt["ratio_series"], [min(rs)], "Ca(0.7 V)/Ca(0 V)")
    rb = [c["ratio_bulk"] for c in cs]
    add("elem_tune_bulk", rb, tt["ratio_bulk"], [min(rb)], "Ca(VB pin 0.9 V from 50 Ohm)/Ca(0 V)")
    ib = [c["i_bulk_ua"] for c in cs]
    add("elem_bulk_current", ib, tt["i_bulk_ua"], [max(ib)], "0.9 V on the VB pin from 50 Ohm (limiter in the block)")
    area, src = r["area"]
    row = rows["elem_area"]
    if area is None:
        out.append({"id": "elem_area", "row": row, "min": None, "typ": None, "max": None, "ok": None,
                    "msg": f"elem_area: not measured here ({src})", "note": src})
    else:
        ok, msg = row.judge(area)
        out.append({"id": "elem_area", "row": row, "min": area, "typ": area, "max": area, "ok": ok,
                    "msg": msg, "note": src})
    return out


def _g(x, fmt="{:.3f}"):
    return "n/a" if x is None else fmt.format(x)


def write_md(r: dict, verdicts: list[dict], out: Path, plots: Path):
    form = "long" if r["long"] else "short"
    cs = r["corners"]
    L = [f"# cpe_element datasheet ({form} form)", "",
         "Generated by `python -m cpelab.element_datasheet" + (" --long" if r["long"] else "") +
         "`; every figure below was measured by the benches in `reference/element/tb/` on the element "
         "netlist from `reference/element/cpe_element.sch` (xschem) with the combined sky130 models "
         "(trimmed per corner by `cpelab.bench_models`; res_xhigh_po temperature coefficient applied, "
         "see README.md).", "",
         "Bench conditions (every row): RET at 0 V; the VB pin driven from a 50 Ohm source, no "
         "capacitor on VB (the bulk current limiter is part of the block); 1 pF at IN (amplifier input "
         "and routing); DNW at 1.8 V; res_xhigh_po temperature coefficient from its model card "
         "(tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom 25 C); 1 A AC current drive (impedance) "
         "or 1 V AC voltage drive on the DC series bias (tuning, corners).  Ca = geometric mean of "
         "1/(|Z| w^0.5) over 1-100 kHz.", "",
         "## Specification rows (schematic; elem_area from the extracted layout)", "",
         "| row | brief | limit | min | typ (tt 27 C) | max | result |", "|---|---|---|---|---|---|---|"]
    for v in verdicts:
        row = v["row"]
        res = "not measured" if v["ok"] is None else ("PASS" if v["ok"] else "**FAIL**")
        L.append(f"| {v['id']} | {row.brief} | {row.limit_text()} | {_g(v['min'])} | {_g(v['typ'])} | "
                 f"{_g(v['max'])} | {res} |")
    L += ["", "Messages:", ""] + [f"- {v['msg']}" for v in verdicts]
    if r.get("area_est") is not None:
        L += [f"- elem_area design estimate from the sizing (gate area x 1.34 layout overhead + resistor "
              f"footprints): {r['area_est']:.4f} mm^2 against the 0.095 mm^2 design target (issue 8)"]
    L += ["", "## Corners", "",
          f"{len(cs)} conditions.  Phase = in-band phase farthest from -45 deg.  Cross corners (a+b: FET corner a "
          "with R/C corner b) are extra information, not judged: the spec rows name the library's sections.", "",
          "| corner | T (C) | Ca(0 V) | Ca(0.7 V) | ratio | phase 0 V | phase 0.7 V | Ca(VB 0.9 V) | bulk ratio | I_bulk (uA) |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for c in cs:
        L.append(f"| {c['corner']} | {c['temp']} | {c['ca_s0']:.3f} | {c['ca_s07']:.3f} | {c['ratio_series']:.3f} | "
                 f"{c['ph_s0']:.2f} | {c['ph_s07']:.2f} | {c['ca_b09']:.3f} | {c['ratio_bulk']:.3f} | {c['i_bulk_ua']:.2f} |")
    imp, dec, pad = r["imp"], r["imp_dec"], r["imp_pad"]
    L += ["", "## Impedance (tt, 27 C, 0 V)", "",
          f"- Ca = {imp['ca']:.3f} nF/s^0.5; worst in-band phase {imp['worst_phase']:.2f} deg; phase inside "
          f"-49..-41 deg from {imp['band_lo']:.0f} Hz to "
          + (f"{imp['band_hi']:.0f} Hz" if imp['band_hi'] < imp['f'][-1] * 0.999 else
             f"at least {imp['band_hi']:.0f} Hz (the sweep's end)")
          + " (contiguous band around 10 kHz, sweep 100 Hz-10 MHz).",
          f"- Information, with a 1 uF bench capacitor from VB to RET: Ca = {dec['ca']:.3f} nF/s^0.5, worst "
          f"in-band phase {dec['worst_phase']:.2f} deg (the block does not need it: the sizing fits the "
          "limiter in series with the gate-to-body capacitance).",
          f"- Information, through a pad (200 Ohm in series, 1 pF at the pad, as paper 000 simulates): "
          f"Ca = {pad['ca']:.3f} nF/s^0.5, worst in-band phase {pad['worst_phase']:.2f} deg, phase inside "
          f"-49..-41 deg from {pad['band_lo']:.0f} Hz to {pad['band_hi']:.0f} Hz (not a row: the pad's "
          "capacitance adds to the ladder's top section).",
          "", "## Series-bias tuning (tt, 27 C)", "", "| V_series (V) | Ca | worst phase (deg) |", "|---|---|---|"]
    s = r["series"]
    L += [f"| {v:.2f} | {c:.3f} | {p:.2f} |" for v, c, p in zip(s["v"], s["ca"], s["worst_phase"])]
    L += [f"", f"Ratio Ca(0.7)/Ca(0) = {s['ratio']:.3f}.", "", "## Bulk tuning (tt, 27 C, VB pin from 50 Ohm)", "",
          "| V on the VB pin (V) | p-well (V) | I_bulk (uA) | Ca | worst phase (deg) |", "|---|---|---|---|---|"]
    b = r["bulk"]
    L += [f"| {v:.2f} | {p:.3f} | {i:.2f} | {c:.3f} | {ph:.2f} |"
          for v, p, i, c, ph in zip(b["v"], b["vpw"], b["i_ua"], b["ca"], b["worst_phase"])]
    L += ["", f"Ratio Ca(0.9)/Ca(0) = {b['ratio']:.3f}."]
    m = r["mc"]
    L += ["", "## Monte Carlo mismatch (tt_mm, 27 C, 0 V)", "",
          f"Seed {r['seed']}, {m['n']} samples (copies of the element in one netlist; each draws its own "
          f"device mismatch).  Ca mean {m['ca_mean']:.4f} nF/s^0.5, sigma {m['ca_sigma']:.4f} "
          f"({100 * m['ca_sigma'] / m['ca_mean']:.3f} %), range {m['ca'].min():.4f}..{m['ca'].max():.4f}.  "
          f"Each copy has its own load, VB source (50 Ohm) and limiter.  In-band phase per sample: "
          f"minimum {m['ph_min'].min():.2f}..{m['ph_min'].max():.2f} deg (mean {m['ph_min'].mean():.2f}, "
          f"sigma {m['ph_min'].std(ddof=1) if m['n'] > 1 else 0:.3f}), maximum {m['ph_max'].min():.2f}.."
          f"{m['ph_max'].max():.2f} deg (mean {m['ph_max'].mean():.2f}, sigma "
          f"{m['ph_max'].std(ddof=1) if m['n'] > 1 else 0:.3f}); largest phase error "
          f"{max(np.max(np.abs(m['ph_min'] + 45)), np.max(np.abs(m['ph_max'] + 45))):.2f} deg."]
    L += ["", "## Distortion of the current at 10 kHz (tt, 27 C)", "", "| bias (V) | amplitude (mV) | THD (%) |",
          "|---|---|---|"]
    L += [f"| {v:.1f} | {1e3 * a:.0f} | {t:.3f} |" for (v, a), t in r["thd"].items()]
    n = r["noise"]
    L += ["", "## Noise (tt, 27 C)", "",
          "ngspice gives the combined model's res_xhigh_po body no thermal noise (expression-valued "
          "resistor); the second column sets its `noisy=1` flag in the trimmed model.", "",
          "| f | sqrt(4kT Re Z) (nV/rtHz) | kit model as is | body noisy=1 |", "|---|---|---|---|"]
    for f0 in (1e2, 1e3, 1e4, 1e5, 1e6):
        ref = np.interp(np.log10(f0), np.log10(n["kit"]["f"]), n["kit"]["ref"])
        L.append(f"| {f0:.0f} Hz | {ref * 1e9:.1f} | {bench_noise.at(n['kit'], f0) * 1e9:.2f} | "
                 f"{bench_noise.at(n['noisy'], f0) * 1e9:.1f} |")
    if r.get("post"):
        from . import element_postlayout
        bp = plots / "bode_postlayout.png"
        L += [""] + element_postlayout.markdown(
            r["post"], str(Path("plots") / bp.name if out.parent == REF else bp))
    L += ["", "## Run time", "", "| bench | s |", "|---|---|"]
    L += [f"| {k} | {v:.1f} |" for k, v in r["times"].items()]
    L += ["", "## Plots", ""]
    for p in sorted(plots.glob("*.png")):
        L.append(f"![{p.stem}]({Path('plots') / p.name if out.parent == REF else p})")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")


def make_plots(r: dict, plots: Path):
    from . import plots as P
    rows = spec.load()
    lo, hi = rows["elem_phase"].lo, rows["elem_phase"].hi
    imp = r["imp"]
    fig, (a1, a2) = P.figure(2, 1, figsize=(7, 6), sharex=True)
    a1.loglog(imp["f"], imp["mag"])
    a1.set_ylabel("|Z| (ohm)")
    a2.semilogx(imp["f"], imp["phase"], label="tt 27 C, 0 V")
    a2.fill_between([BAND[0], BAND[1]], lo, hi, alpha=0.2, color="g", label="elem_phase limits, 1-100 kHz")
    a2.set_ylabel("phase (deg)"); a2.set_xlabel("f (Hz)"); a2.set_ylim(-70, -20); a2.legend()
    P.save(fig, plots / "bode.png")
    s, b = r["series"], r["bulk"]
    fig, ax = P.figure(figsize=(6, 4))
    ax.plot(s["v"], s["ca"], "o-"); ax.set_xlabel("series bias (V)"); ax.set_ylabel("Ca (nF/s^0.5)")
    ax.set_title(f"Series-bias tuning, tt 27 C: ratio {s['ratio']:.3f}")
    P.save(fig, plots / "ca_vs_series.png")
    fig, ax = P.figure(figsize=(6, 4))
    ax.plot(b["v"], b["ca"], "o-"); ax.set_xlabel("VB pin voltage, 50 Ohm source (V)")
    ax.set_ylabel("Ca (nF/s^0.5)")
    ax2 = ax.twinx(); ax2.plot(b["v"], b["i_ua"], "s--", color="C1"); ax2.set_ylabel("bulk current (uA)", color="C1")
    ax.set_title(f"Bulk tuning, tt 27 C: ratio {b['ratio']:.3f}")
    P.save(fig, plots / "ca_vs_bulk.png")
    fig, ax = P.figure(figsize=(7, 4.5))
    for c in r["corners"]:
        for key, ls in (("z_s0", "-"), ("z_s07", "--")):
            f, z = c[key]
            ax.semilogx(f, np.degrees(np.angle(z)), ls, lw=0.8)
    ax.fill_between([BAND[0], BAND[1]], lo, hi, alpha=0.2, color="g")
    ax.set_xlim(100, 1e6); ax.set_ylim(-60, -30); ax.set_xlabel("f (Hz)"); ax.set_ylabel("phase (deg)")
    ax.set_title(f"{len(r['corners'])} corner/temperature conditions; solid 0 V, dashed 0.7 V series bias")
    P.save(fig, plots / "corners_phase.png")
    m = r["mc"]
    fig, (a1, a2) = P.figure(1, 2, figsize=(8, 3.5))
    a1.hist(m["ca"], bins=10); a1.set_xlabel("Ca (nF/s^0.5)")
    a2.hist(m["ph_min"], bins=10, label="in-band minimum"); a2.hist(m["ph_max"], bins=10, label="in-band maximum")
    a2.set_xlabel("in-band phase (deg)"); a2.legend(fontsize=7)
    a1.set_title(f"Monte Carlo, seed {r['seed']}, {m['n']} samples")
    P.save(fig, plots / "mc_hist.png")
    if r.get("post"):
        from . import element_postlayout
        element_postlayout.plot(r["post"], plots / "bode_postlayout.png")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true")
    ap.add_argument("--out", type=Path, help="folder for datasheet.md and plots/")
    ap.add_argument("--no-postlayout", action="store_true", help="schematic benches only")
    a = ap.parse_args(argv)
    out_dir = a.out or (REF if a.long else BUILD / "element/datasheet")
    t0 = time.time()
    r = collect(long=a.long, log=lambda s: print(s, flush=True), postlayout=not a.no_postlayout)
    verdicts = judge(r)
    plots = out_dir / "plots"
    make_plots(r, plots)
    r["times"]["total"] = time.time() - t0
    write_md(r, verdicts, out_dir / "datasheet.md", plots)
    for v in verdicts:
        tag = "----" if v["ok"] is None else ("PASS" if v["ok"] else "FAIL")
        print(f"{tag}  {v['msg']}")
    post = r.get("post")
    post_ok = True
    if post:
        for k, vs in post["verdicts"].items():
            if k == "sch":
                continue
            for v in vs:
                tag = "----" if v["ok"] is None else ("PASS" if v["ok"] else "FAIL")
                print(f"{tag}  after extraction ({k}): {v['msg']}")
        print(f"{'PASS' if post['lvs']['pass'] else 'FAIL'}  LVS of the extracted layout")
        from . import element_postlayout
        post_ok = element_postlayout.ok_of(post)
    print(f"datasheet: {out_dir / 'datasheet.md'} ({r['times']['total']:.0f} s)")
    return 1 if any(v["ok"] is False for v in verdicts) or not post_ok else 0


if __name__ == "__main__":
    sys.exit(main())
