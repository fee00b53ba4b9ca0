"""Datasheet of the self-test core: area, sign-off record, system bench (the element's |Z| and
phase read through the amplifier), offset after extraction.

    python -m blocks.selftest.datasheet            # CI form: build/selftest/datasheet/datasheet.md
    python -m blocks.selftest.datasheet --long     # long form: blocks/selftest/datasheet.md + plots/
                                                   #   (+ KLayout DRC, connectivity, exact counts in the record)
    python -m blocks.selftest.datasheet --rc       # the system bench on the R+C extraction as well (slow:
                                                   #   not part of --long)

Exit status 1 if a limit row or the sign-off fails.  Every figure is measured in this run.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from cpelab import datasheet as ds
from cpelab import spec
from cpelab.spice import BUILD

from . import system as S
from .signoff import FLOW

HERE = Path(__file__).resolve().parent


def _plot(res: dict, png: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from blocks.element import benches as eb
    ref_wd = sorted((S.WORK / "element_ref").glob(f"selftest_ref_series_{res['corner']}_*"))
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    if ref_wd:
        f, z = eb.read_z(ref_wd[-1])
        m = (f >= 500) & (f <= 2e5)
        a1.loglog(f[m], np.abs(z[m]), label="element's own bench (VSER 0.7 V)")
        a2.semilogx(f[m], np.degrees(np.angle(z[m])), label="element's own bench")
    for key, lab, mk in (("cmp", "self-test (calibrated G(f))", "o"), ("uncal", "self-test, G = 100 assumed", "x")):
        pt = res[key]["per_tone"]
        a1.loglog([p["f"] for p in pt], [p["mag_st"] for p in pt], mk, label=lab)
        a2.semilogx([p["f"] for p in pt], [p["ph_st"] for p in pt], mk, label=lab)
    a2.axvline(5e3, color="grey", ls=":", lw=1)
    a2.text(5.2e3, -60, "f_chop / 2", fontsize=8, color="grey")
    a1.set_ylabel("|Z| (Ohm)")
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("f (Hz)")
    a1.legend(fontsize=8)
    a1.set_title(f"self-test on the extracted core ({res['mode']}), {res['corner']} {res['temp']:g} C, "
                 f"{res['clocks']} clocks", fontsize=9)
    for a in (a1, a2):
        a.grid(True, which="both", alpha=0.3)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    plt.close(fig)
    return png


def system_section(results: list[dict]) -> list[str]:
    L = ["## System bench (the self-test)", "",
         "TEST = DC level + three 3 mV tones (1, 2.5, 4 kHz) through RREF into INP, where the element sits; "
         "the amplifier's output is locked in over 1-3 ms (the element's ladder settles for ~1 ms after "
         "the tones start); G(f) is calibrated by a second run with the same tones on INN; "
         "Z = RREF H / (1 - H), H = Vo / (G(f) Vt).  Reference: the element's own bench (tb/ztune.spice, "
         "schematic, series bias 0.7 V = the core's VCM, bulk 0 V, 1 pF at IN, kit resistor model) at the "
         "same corner.  'in core' is Z at the INP probe port of the extraction (what the self-test "
         "cannot see: it splits the error between the measurement and the element in its place).", "",
         "| extraction | clocks | R model | corner | f kHz | \\|Z\\| self-test kOhm | \\|Z\\| element kOhm | "
         "error % | phase self-test deg | phase element deg | error deg | \\|Z\\| in core kOhm | phase in core deg | "
         "G(f) cal. | phase G(f) deg |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        for e, t in zip(r["cmp"]["per_tone"], r["tones"]):
            L.append(f"| {r['mode']} | {r['clocks']} | {'kit' if r['kit_r'] else 'stand-in'} | {r['corner']} "
                     f"{r['temp']:g} C | {e['f'] / 1e3:g} | {e['mag_st'] / 1e3:.2f} | {e['mag_el'] / 1e3:.2f} | "
                     f"{e['mag_err_pct']:+.2f} | {e['ph_st']:.2f} | {e['ph_el']:.2f} | {e['ph_err_deg']:+.2f} | "
                     f"{t['mag_incore'] / 1e3:.2f} | {t['phase_incore']:.2f} | {abs(t['G']):.3f} | "
                     f"{np.degrees(np.angle(t['G'])):.2f} |")
    L += ["", "| extraction | clocks | TEST DC V | element gate current nA | RREF kOhm | amplifier offset uV | "
          "output DC / G uV | DC across inputs uV | I(AVDD) uA | ripple 10 kHz mV | uncalibrated: worst \\|Z\\| % / phase deg |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        L.append(f"| {r['mode']} | {r['clocks']} | {r['dc']['vtest_dc']:.4f} | {r['dc']['leak_nA']:.1f} | "
                 f"{r['dc']['rref_ohm'] / 1e3:.1f} | {r['offset_uV']:.2f} | {r['out_dc_uV']:.2f} | {r['inp_dc_uV']:.2f} | "
                 f"{r['idd_uA']:.2f} | {r['ripple_mV']:.3f} | {r['uncal']['mag_err_pct']:.2f} / "
                 f"{r['uncal']['ph_err_deg']:.2f} |")
    L += ["", "| extraction | clocks | corner | non-overlap min / max ns | edge 10-90 % worst ns | duty error % |",
          "|---|---|---|---|---|---|"]
    f = lambda v, d: "-" if v is None else f"{v:.{d}f}"
    for r in results:
        c = r["clk"]
        L.append(f"| {r['mode']} | {r['clocks']} | {r['corner']} {r['temp']:g} C | {f(c['nonoverlap_ns'], 1)} / "
                 f"{f(c.get('nonoverlap_max_ns'), 1)} | {f(c['edge_ns'], 2)} | {f(c['duty_pct'], 4)} |")
    L += ["", "Clock path: the four phases on the CK nets of the core (the amplifier's switch gates and the "
          "core's wiring as load), one chop period at the start of the measuring window.  'extracted' clocks "
          "(the judged rows): the clock cell's level shifters extracted with the core, only the hd divider "
          "cut out and replaced by its validated replay (blocks.clocks.fastmodel), already running at t = 0; "
          "'block': the view without the clock cell, its phases from the clock block's schematic shifters "
          "and the same replay; 'ideal': voltage sources (10 ns edges, 100 ns non-overlap).  Only the "
          "'extracted' lines are judged.", "",
          "One nominal run per line (no mismatch), AVDD 3.3 V through 2 nH + 0.1 Ohm, IREF 5 uA, "
          "INN at VCM 0.7 V, VB at 0 V from 50 Ohm, DNW at 1.8 V, 5 pF per output, stand-in resistor model "
          "in the core (the element's reference: kit model)."]
    return L


JUDGED = "extracted"      # the clock path the rows are judged with (system.CLOCKS)
# (extraction, clocks, corner, temp): the CI form judges tt 27 C; the long form adds the element's
# extreme corners and, as a comparison column (not judged), the voltage-source clocks and the
# clock block's schematic model on the view without the clock cell
SHORT_RUNS = [("c", JUDGED, "tt", 27.0)]
LONG_RUNS = SHORT_RUNS + [("c", JUDGED, "hh", -40.0), ("c", JUDGED, "ll", 85.0),
                          ("c", "block", "tt", 27.0), ("c", "ideal", "tt", 27.0)]


def collect(long: bool, rc: bool, log=print) -> dict:
    times = {}
    t0 = time.time()
    gds = FLOW.build_layout()
    times["build"] = time.time() - t0
    t1 = time.time()
    rec = FLOW.record(gds, work=FLOW.OUT / "signoff")
    times["signoff"] = time.time() - t1
    runs = (LONG_RUNS if long else SHORT_RUNS) + ([("rc", JUDGED, "tt", 27.0)] if rc else [])
    duts = {}
    for mode, clocks, _, _ in runs:
        key = (mode, S.view(clocks))
        if key not in duts:
            t1 = time.time()
            duts[key] = FLOW.run_pex(gds, mode, view=key[1])
            times[f"pex_{mode}_{key[1]}"] = time.time() - t1

    def one(k, run):
        mode, clocks, corner, temp = run
        t1 = time.time()
        log(f"system bench {k + 1}/{len(runs)} started: {mode} extraction, {clocks} clocks, {corner} {temp:g} C")
        r = S.collect(duts[(mode, S.view(clocks))], corner, temp, clocks=clocks, tag=f"ds_{mode}", log=lambda *a: None,
                      maxstep=None if long else S.MAXSTEP_CI)
        r["mode"] = "C-only" if mode == "c" else "R+C"
        times[f"system_{mode}_{clocks}_{corner}_{temp:g}"] = time.time() - t1
        log(f"system bench {k + 1}/{len(runs)} done in {time.time() - t1:.0f} s: {mode} {clocks} {corner} {temp:g} C: "
            f"|Z| {r['cmp']['mag_err_pct']:.2f} %, phase {r['cmp']['ph_err_deg']:.2f} deg")
        return r
    # each system bench runs two simulators (calibration and measurement): half the workers in parallel
    from concurrent.futures import ThreadPoolExecutor
    from cpelab.bench import workers_default
    with ThreadPoolExecutor(max(1, workers_default(2 * len(runs)) // 2)) as ex:
        res = list(ex.map(one, range(len(runs)), runs))
    return {"gds": gds, "record": rec, "system": res, "times": times}


def verdicts(c: dict) -> list[dict]:
    rows = spec.load()
    a = c["record"]["area_mm2"]
    out = [ds.verdict(rows, "selftest_area", [a], a, [a])]
    sy = [r for r in c["system"] if r["clocks"] == JUDGED]
    where = "; ".join(f"{r['mode']} {r['corner']} {r['temp']:g} C" for r in sy)
    off = [abs(r["offset_uV"]) for r in sy]
    out.append(ds.verdict(rows, "selftest_offset", off, off[0], [max(off)], where))
    m = [r["cmp"]["mag_err_pct"] for r in sy]
    p = [r["cmp"]["ph_err_deg"] for r in sy]
    out.append(ds.verdict(rows, "selftest_z_mag", m, m[0], [max(m)], where))
    out.append(ds.verdict(rows, "selftest_z_phase", p, p[0], [max(p)], where))
    ck = [r["clk"] for r in sy]
    bad = float("nan")
    nov = [x["nonoverlap_ns"] if x["nonoverlap_ns"] is not None else bad for x in ck]
    edge = [x["edge_ns"] if x["edge_ns"] is not None else bad for x in ck]
    duty = [x["duty_pct"] if x["duty_pct"] is not None else bad for x in ck]
    out.append(ds.verdict(rows, "selftest_clk_nonoverlap", nov, nov[0], [min(nov)], where))
    out.append(ds.verdict(rows, "selftest_clk_edge", edge, edge[0], [max(edge)], where))
    out.append(ds.verdict(rows, "selftest_clk_duty", duty, duty[0], [max(duty)], where))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true")
    ap.add_argument("--rc", action="store_true")
    ap.add_argument("--reuse", action="store_true", help="system runs whose identical deck already finished are not repeated")
    a = ap.parse_args(argv)
    S.REUSE = a.reuse
    c = collect(a.long, a.rc)
    v = verdicts(c)
    out = HERE if a.long else BUILD / "selftest" / "datasheet"
    plots = out / "plots"
    _plot(c["system"][0], plots / "selftest_z.png")
    from blocks.amplifier.placement import render_png
    render_png(c["gds"], plots / "selftest_core_layout.png")
    info = (FLOW.OUT / "layout_info.txt").read_text().strip().splitlines()
    intro = [f"Generated by `python -m blocks.selftest.datasheet{' --long' if a.long else ''}`; "
             f"{'long' if a.long else 'CI'} form.  The core: the element (cpe_element), the chopper amplifier "
             "(chopper_ia) and the clock cell (chop_clk) instanced from their blocks' own generated cells, plus "
             "RREF (res_xhigh_po_0p35, 135 um); see README.md for the floorplan and the decisions.", "",
             "Pins: AVDD/AVSS 3.3 V (amplifier, element ring, RREF ring, shifters), DVDD/DVSS 1.8 V (the divider "
             "only), IREF (5 uA in), TEST (self-test drive, through RREF to INP), INN (reference input), VB "
             "(element bulk bias), DNW (element deep n-well), OUTP/OUTN, MCLK (1.28 MHz), RSTB.", ""] + \
        [f"- {ln}" for ln in info] + [""]
    counts_note = ["The per-model counts above differ for the g5v0d10v5 FETs by design: the amplifier's schematic "
                   "draws each FET as one device that its layout splits into fingers (and the layout's six "
                   "supply-tied dummies are set aside), so LVS compares totals W x m and L x m per model and L "
                   "(lvs_exact=False, as the amplifier's own sign-off); the row 'exact device counts' compares "
                   "every (model, W per finger, L) of the core with the blocks' own cells plus RREF."]
    sections = [ds.signoff_section(c["record"], "Sign-off of the core (whole top)") + [""] + counts_note,
                system_section(c["system"])]
    md = ds.write(out / "datasheet.md", "selftest_core: the self-test chip's core", intro, v, "Rows", sections,
                  plots=plots)
    ds.runtime_log(BUILD / "selftest/runtime.log", "selftest", "long" if a.long else "short", c["times"])
    ds.print_verdicts(v)
    print(md)
    from cpelab.signoff.flow import record_pass
    return 1 if ds.failed(v) or not record_pass(c["record"]) else 0


if __name__ == "__main__":
    sys.exit(main())
