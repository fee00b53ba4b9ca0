"""Element datasheet: run every element bench, hold each figure against the spec table.

    python -m blocks.element.datasheet            # short form (CI): a few minutes on 2 cores
    python -m blocks.element.datasheet --long     # every corner x temperature (+ cross corners), 30 MC

Short form: tt 27 C plus ss/-40, ll/-40, ff/85, hh/85 C at both series-bias ends and bulk 0.9 V,
5 Monte Carlo samples, THD at 50 and 200 mV only; it writes build/element/datasheet/ (datasheet.md + plots).
Long form: tt ss ff sf fs hh ll and the cross corners ss+hh ff+ll ss+ll ff+hh at -40/27/85 C,
30 Monte Carlo samples; it writes blocks/element/datasheet.md and blocks/element/plots/.
Both forms then build the layout, run LVS and extract it (blocks.element.postlayout: C-only; the long
form also R+C) and re-run the impedance, series- and bulk-tuning benches on the extracted netlists at
tt 27 C, hh -40 C and ll 85 C ("After extraction" section, plots/bode_postlayout.png); `elem_area` is
the extracted layout's bounding box.  `--no-postlayout` skips that part.  The same layout then gets
its sign-off record (cpelab.signoff Flow.record: Magic DRC, KLayout DRC per deck, LVS device counts,
structure rules, connectivity through conductors, area margin) in a "Sign-off" section; a failed
check fails the run (`--no-signoff` skips it).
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

from cpelab import bench, spec
from cpelab import datasheet as DS
from cpelab.spice import BUILD, ROOT

from . import benches as B
from .block import BLOCK
from .netlists import netlist
from .verdicts import judge  # noqa: F401  (the datasheet's verdicts; tests call ds.judge)

REF = Path(__file__).resolve().parent
RUNTIME_LOG = BUILD / "element/runtime.log"


def benches_for(long: bool, seed: int = B.SEED) -> list:
    """The benches of the datasheet, in order: long form = every corner x temperature (+ cross
    corners), 30 MC samples, THD at 50/100/200 mV; short form = 5 conditions, 5 MC, 50/200 mV."""
    return [B.IMPEDANCE, B.SERIES, B.BULK,
            B.CORNER_CASES.with_(conditions=tuple(B.conditions(short=not long, cross=long))),
            B.mc(30 if long else 5, seed), B.NOISE, B.thd(B.AMPS if long else (0.05, 0.2))]


def collect(long: bool = False, element=None, log=print, seed: int = B.SEED,
            postlayout: bool = True, signoff: bool = False) -> dict:
    bs = benches_for(long, seed)
    dut = Path(element) if element else netlist()
    r: dict = {"long": long, "conds": list(bs[3].conditions), "n_mc": len(bs[4].expect), "seed": seed,
               "times": {}}
    m = {}
    for b in bs:
        t0 = time.time()
        js = b.jobs(dut=dut)
        log(f"[{time.strftime('%H:%M:%S')}] {b.name}: {len(js)} simulation(s) ...")
        m[b.name] = b.measure(b, bench.run(js, log=log))
        r["times"][b.name] = time.time() - t0
    r["imp"] = m["impedance"][("tt", 27, "")]
    r["imp_dec"] = m["impedance"][("tt", 27, "dec")]      # information: 1 uF bench capacitor on VB
    r["imp_pad"] = m["impedance"][("tt", 27, "pad")]      # information: through a pad
    r["series"], r["bulk"], r["corners"] = m["series"], m["bulk"], m["corners"]
    r["mc"], r["noise"], r["thd"] = m["mc"], m["noise"], m["thd"]
    r["area_est"] = _sizing_area()
    # the GDS under build/ may be of an older sizing: only the post-layout run (which builds the
    # layout of the current sizing) judges the area
    r["area"] = layout_area() if postlayout else (
        None, f"no layout of this sizing (--no-postlayout); estimate from the sizing {r['area_est']:.4f} mm^2")
    r["post"] = None
    if postlayout:
        from . import postlayout as PL
        t0 = time.time()
        r["post"] = PL.run(rc=long, log=log)
        r["times"]["post-layout"] = time.time() - t0
        r["area"] = r["post"]["area"]
    if postlayout and signoff:
        log(f"[{time.strftime('%H:%M:%S')}] sign-off checks (DRC per deck, structure, connectivity) ...")
        t0 = time.time()
        r["signoff"] = BLOCK.flow.record(r["post"]["gds"], lvs_result=r["post"]["lvs"])
        r["times"]["sign-off checks"] = time.time() - t0
    return r


def _sizing_area() -> float:
    from .sizing import element_sizing
    return element_sizing().area_estimate_mm2()


def layout_area():
    """(mm^2, source) from the layout flow's GDS if it has been built, else (None, reason)."""
    try:
        flow = BLOCK.flow
        gds = Path(flow.OUT) / "cpe_element.gds"
        if gds.is_file():
            when = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(gds.stat().st_mtime))
            return flow.bbox_area_mm2(gds), (f"bounding box of {gds.relative_to(ROOT)} "
                                             f"(built by the layout flow, {when})")
        return None, "no layout built (build/element/layout/cpe_element.gds absent)"
    except Exception as exc:      # the layout flow is another block's; its absence is not a fail
        return None, f"layout flow unavailable: {exc}"


def write_md(r: dict, verdicts: list[dict], out: Path, plots: Path):
    form = "long" if r["long"] else "short"
    cs = r["corners"]
    intro = ["Generated by `python -m blocks.element.datasheet" + (" --long" if r["long"] else "") +
             "`; every figure below was measured by the benches in `blocks/element/tb/` on the element "
             "netlist from `blocks/element/cpe_element.sch` (xschem) with the combined sky130 models "
             "(trimmed per corner by `cpelab.models`; res_xhigh_po temperature coefficient applied, "
             "see README.md).", "",
             "Bench conditions (every row): RET at 0 V; the VB pin driven from a 50 Ohm source, no "
             "capacitor on VB (the bulk current limiter is part of the block); 1 pF at IN (amplifier input "
             "and routing); DNW at 1.8 V; res_xhigh_po temperature coefficient from its model card "
             "(tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom 25 C); 1 A AC current drive (impedance) "
             "or 1 V AC voltage drive on the DC series bias (tuning, corners).  Ca = geometric mean of "
             "1/(|Z| w^0.5) over 1-100 kHz.", ""]
    L = []
    if r.get("area_est") is not None:
        L += [f"elem_area design estimate from the sizing (gate area x 1.34 layout overhead + resistor "
              f"footprints): {r['area_est']:.4f} mm^2 against the 0.095 mm^2 design target (issue 8).", ""]
    L += ["## Corners", "",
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
        L.append(f"| {f0:.0f} Hz | {ref * 1e9:.1f} | {B.noise_at(n['kit'], f0) * 1e9:.2f} | "
                 f"{B.noise_at(n['noisy'], f0) * 1e9:.1f} |")
    sections = [L]
    if r.get("post"):
        from . import postlayout as PL
        sections.append(PL.markdown(r["post"], DS.plot_ref(plots / "bode_postlayout.png", out)))
    if r.get("signoff"):
        sections.append(DS.signoff_section(r["signoff"]))
    DS.write(out, f"cpe_element datasheet ({form} form)", intro, verdicts,
             "Specification rows (schematic; elem_area from the extracted layout)", sections, plots,
             typ_label="typ (tt 27 C)")


def make_plots(r: dict, plots: Path):
    """Plots through the generic helpers of cpelab.plots (grid, limits, legends)."""
    from cpelab import plots as P
    BAND = B.BAND
    rows = spec.load()
    lim = (rows["elem_phase"].lo, rows["elem_phase"].hi)
    imp = r["imp"]
    f = np.asarray(imp["f"])
    w = 2 * np.pi * f
    z_ideal = 1 / (imp["ca"] * 1e-9 * (1j * w) ** 0.5)
    tt = next((c for c in r["corners"] if c["corner"] == "tt" and c["temp"] == 27), None)
    ends = [(f"tt 27 C, series bias 0 V", *tt["z_s0"]), (f"tt 27 C, series bias 0.7 V", *tt["z_s07"])] if tt \
        else [("tt 27 C, 0 V", f, np.asarray(imp["mag"]) * np.exp(1j * np.radians(imp["phase"])))]
    P.bode(plots / "bode.png", ends, band=BAND, limits=lim,
           ideal=(f"ideal CPE, Ca = {imp['ca']:.3f} nF/s^0.5, -45 deg", f, z_ideal),
           limit_label="elem_phase limits, 1-100 kHz", title="Impedance at both series-bias tuning ends")
    s, b = r["series"], r["bulk"]
    fig, ax = P.figure(figsize=(6, 4))
    ax.plot(s["v"], s["ca"], "o-"); ax.set_xlabel("series bias (V)"); ax.set_ylabel("Ca (nF/s^0.5)")
    ax.grid(True, alpha=0.3)
    ax.set_title(f"Series-bias tuning, tt 27 C: ratio {s['ratio']:.3f}")
    P.save(fig, plots / "ca_vs_series.png")
    P.twin(plots / "ca_vs_bulk.png", b["v"], b["ca"], b["vpw"], "VB pin voltage, 50 Ohm source (V)",
           "Ca (nF/s^0.5)", "p-well voltage (V)", title=f"Bulk tuning, tt 27 C: ratio {b['ratio']:.3f}")
    groups = {}
    for key, lab in (("z_s0", "series bias 0 V"), ("z_s07", "series bias 0.7 V")):
        groups[lab] = [(c[key][0], np.degrees(np.angle(c[key][1]))) for c in r["corners"]]
    P.phase_envelope(plots / "corners_phase.png", groups, band=BAND, limits=lim,
                     limit_label="elem_phase limits, 1-100 kHz",
                     title=f"Phase over {len(r['corners'])} corner/temperature conditions")
    m = r["mc"]
    # the per-sample min and max in-band phase when the MC bench gives them, else the worst phase
    lo_k, hi_k = next(((a, b_) for a, b_ in (("ph_min", "ph_max"), ("phase_min", "phase_max"))
                       if a in m and b_ in m), (None, None))
    ph = ({"in-band minimum": m[lo_k], "in-band maximum": m[hi_k]} if lo_k
          else {"worst in-band phase": m["worst_phase"]})
    P.mc_hist(plots / "mc_hist.png", [("Ca (nF/s^0.5)", m["ca"], imp["ca"]),
                                      ("phase (deg)", ph, imp["worst_phase"])],
              title=f"Monte Carlo tt_mm 27 C, seed {r['seed']}, {m['n']} samples")
    if r.get("post"):
        from . import postlayout as PL
        PL.plot(r["post"], plots / "bode_postlayout.png")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true")
    ap.add_argument("--out", type=Path, help="folder for datasheet.md and plots/")
    ap.add_argument("--no-postlayout", action="store_true", help="schematic benches only")
    ap.add_argument("--no-signoff", action="store_true",
                    help="skip the sign-off checks (DRC per deck, structure, connectivity) of the extracted layout")
    a = ap.parse_args(argv)
    out_dir = a.out or (REF if a.long else BUILD / "element/datasheet")
    t0 = time.time()
    r = collect(long=a.long, log=lambda s: print(s, flush=True), postlayout=not a.no_postlayout,
                signoff=not a.no_signoff)
    verdicts = judge(r)
    plots = out_dir / "plots"
    make_plots(r, plots)
    r["times"]["total"] = time.time() - t0
    write_md(r, verdicts, out_dir / "datasheet.md", plots)
    times = dict(r["times"])
    if r.get("post"):
        times.update({f"post-layout {k}": v for k, v in r["post"]["times"].items()})
    DS.runtime_log(RUNTIME_LOG, "element", "long" if a.long else "short", times)
    DS.print_verdicts(verdicts)
    post = r.get("post")
    post_ok = True
    if post:
        for k, vs in post["verdicts"].items():
            if k != "sch":
                DS.print_verdicts(vs, f"after extraction ({k}): ")
        print(f"{'PASS' if post['lvs']['pass'] else 'FAIL'}  LVS of the extracted layout")
        from . import postlayout as PL
        post_ok = PL.ok_of(post)
    so = r.get("signoff")
    if so:
        from cpelab.signoff.flow import record_pass
        so_ok = record_pass(so)
        print(f"{'PASS' if so_ok else 'FAIL'}  sign-off of the layout (DRC per deck, LVS, structure, connectivity, area)")
        for p_ in (so["structure"] + so["connectivity"]):
            print(f"      {p_[:300]}")
        post_ok = post_ok and so_ok
    print(f"run times: {RUNTIME_LOG}")
    print(f"datasheet: {out_dir / 'datasheet.md'} ({r['times']['total']:.0f} s)")
    return 1 if DS.failed(verdicts) or not post_ok else 0


if __name__ == "__main__":
    sys.exit(main())
