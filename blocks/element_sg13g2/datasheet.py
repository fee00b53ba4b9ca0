"""SG13G2 element datasheet: every figure measured by this folder's benches on the netlist of the
generated schematic; sign-off by the kit's KLayout decks.  Includes the section "SKY130 vs SG13G2".

    python -m blocks.element_sg13g2.datasheet            # build/element_sg13g2/datasheet.md
    python -m blocks.element_sg13g2.datasheet --write    # this folder's datasheet.md and plots/
Exit status 1 if any element row fails on SG13G2.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

from cpelab import datasheet as ds
from cpelab import spec, spice

from . import benches as bench
from . import kit, schematic, signoff
from .devices import DeviceData
from .sizing import element_sizing

MC_SHORT = 5                  # MC runs in the short (CI) form
ROWS_ORDER = ("elem_phase", "elem_ca_nominal", "elem_tune_series", "elem_tune_bulk", "elem_bulk_current", "elem_area")
SKY130_DATASHEETS = ("blocks/element/datasheet.md", "reference/element/datasheet.md")


def sky130_figures() -> tuple[dict, str]:
    """min/typ/max per row from the SKY130 element datasheet (committed, measured by its benches)."""
    for rel in SKY130_DATASHEETS:
        p = spice.ROOT / rel
        if p.is_file():
            out = {}
            for line in p.read_text().splitlines():
                f = [x.strip() for x in line.strip().strip("|").split("|")]
                if len(f) == 7 and f[0] in ROWS_ORDER and f[0] not in out:
                    out[f[0]] = {"min": f[3], "typ": f[4], "max": f[5], "result": f[6]}
                m = re.match(r"- elem_area: ([0-9.]+) mm\^2", line)
                if m and "elem_area" in out:       # the table rounds the area to 0.001
                    out["elem_area"].update(min=m.group(1), typ=m.group(1), max=m.group(1))
            return out, rel
    return {}, "(SKY130 datasheet not found)"


def sky130_thd_noise() -> tuple[dict, dict]:
    """THD {(bias, mV): %} and noise {f: (ref, noisy body)} from the committed SKY130 datasheet."""
    thd, noise = {}, {}
    p = spice.ROOT / SKY130_DATASHEETS[0]
    if not p.is_file():
        return thd, noise
    sec = ""
    for line in p.read_text().splitlines():
        if line.startswith("## "):
            sec = line
        f = [x.strip() for x in line.strip().strip("|").split("|")]
        try:
            if sec.startswith("## Distortion") and len(f) == 3:
                thd[(float(f[0]), float(f[1]))] = float(f[2])
            elif sec.startswith("## Noise") and len(f) == 4 and f[0].endswith("Hz"):
                noise[float(f[0].split()[0])] = (float(f[1]), float(f[3]))
        except ValueError:
            continue
    return thd, noise


def _fmt(v, nd=3):
    return f"{v:.{nd}f}" if isinstance(v, (float, int, np.floating)) else str(v)


def plots(dd: DeviceData, zac, outdir: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    outdir.mkdir(parents=True, exist_ok=True)
    f, zm, zp = zac
    fig, ax = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    ax[0].loglog(f, zm)
    ax[0].set_ylabel("|Z| (ohm)")
    ax[1].semilogx(f, zp)
    ax[1].axhline(-45, ls="--", c="k", lw=0.8)
    for a in ax:
        a.axvspan(1e3, 1e5, color="0.9")
        a.grid(True, which="both", lw=0.3)
    ax[1].set_ylim(-90, 0)
    ax[1].set_ylabel("phase (deg)")
    ax[1].set_xlabel("f (Hz)")
    fig.suptitle("SG13G2 element, tt 27 C, 1 A AC drive (tb/zac.spice)")
    fig.tight_layout()
    fig.savefig(outdir / "bode.png", dpi=90)
    plt.close(fig)
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for c in ("tt", "ss", "ff"):
        for t in kit.TEMPS:
            v, cg = dd.cgg_curve(c, t)
            ax.plot(v, cg, label=f"{c} {t:g} C", lw=1)
    ax.set_xlabel("V(G - S/D/B) (V)")
    ax.set_ylabel("Cgg (fF/um^2)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, ncol=3)
    ax.set_title("sg13_hv_nmos, 20 x 20 um finger (tb/cgg.spice)")
    fig.tight_layout()
    fig.savefig(outdir / "cgg.png", dpi=90)
    plt.close(fig)


def generate(long: bool, do_signoff: bool = True, do_pex: bool = False, log=None):
    """Run the benches (long: every corner x temperature and 30 MC runs; short: SHORT_CONDITIONS and
    MC_SHORT runs) and return (verdicts, sections, ok, device data, zac, run times)."""
    times = {}
    t0 = time.time()
    s = element_sizing()
    dd = DeviceData()
    netlist = schematic.netlist()
    rows = spec.load()
    krows = {rid: rows[rid].for_kit("sg13g2") for rid in ROWS_ORDER}
    conds = bench.ALL_CONDITIONS if long else bench.SHORT_CONDITIONS
    res = bench.sweep(netlist=netlist, conditions=conds, log=log)
    times["tune"] = time.time() - t0
    t1 = time.time()
    mc = bench.monte_carlo(netlist, n=bench.MC_N if long else MC_SHORT, log=log)
    times["mc"] = time.time() - t1
    zac = bench.zac(netlist)
    t1 = time.time()
    noise = bench.BENCHES["noise"].run(dut=netlist)
    thd = bench.BENCHES["thd"].run(dut=netlist, log=log) if long else None
    times["thd_noise"] = time.time() - t1
    lay = {}
    if do_signoff:
        from .block import FLOW
        t2 = time.time()
        so = FLOW.signoff(pex_mode=None)
        gds = Path(so["gds"])
        info = signoff.layout_info(gds)
        lay = {"info": info, "signoff": so}
        times["signoff"] = time.time() - t2
    else:
        info = json.loads(signoff.LAYOUT_INFO.read_text())
        lay = {"info": info}
    tt = next(r for r in res if r["corner"] == "tt" and r["temp_C"] == 27.0)
    figure = {"elem_phase": ("phase0", "phase_s", "phase_b"), "elem_ca_nominal": ("ca0",),
              "elem_tune_series": ("tune_series",), "elem_tune_bulk": ("tune_bulk",), "elem_bulk_current": ("ib_uA",)}
    verdicts = []
    for rid in ROWS_ORDER:
        if rid == "elem_area":
            verdicts.append(ds.verdict(krows, rid, [info["area_mm2"]], info["area_mm2"], [info["area_mm2"]],
                                       "drawn layout bounding box"))
            continue
        vals = [r[k] for r in res for k in figure[rid]]
        mcv = [m[k] for m in mc for k in figure[rid] if k in m]
        verdicts.append(ds.verdict(krows, rid, vals + mcv, tt[figure[rid][0]], vals + mcv,
                                   f"{len(res)} conditions + {len(mc)} MC runs" if mcv else f"{len(res)} conditions"))
    ok_all = not ds.failed(verdicts)
    sky, sky_src = sky130_figures()
    L = []
    # ---- SKY130 vs SG13G2
    L += ["", "## SKY130 vs SG13G2", "",
          f"SKY130 row figures: read from the committed {sky_src} (measured by the SKY130 element's own benches, "
          "min/typ/max over its corners and temperatures; not re-measured in this run).  SKY130 device figures "
          "(Cgg, k, gate area, resistor length): computed in this run by blocks.element.sizing from the SKY130 "
          "characterisation benches (blocks/element/tb/cgg.spice, rxhigh.spice).  "
          "SG13G2 figures: this datasheet.", "",
          "| row | brief | SKY130 limit | SKY130 min / typ / max | SG13G2 limit | SG13G2 min / typ / max |",
          "|---|---|---|---|---|---|"]
    for rid in ROWS_ORDER:
        r0, r1 = rows[rid], rows[rid].for_kit("sg13g2")
        sk = sky.get(rid)
        skt = f"{sk['min']} / {sk['typ']} / {sk['max']} ({sk['result']})" if sk else "n/a"
        if rid == "elem_area":
            sg = f"{info['area_mm2']:.4f}"
        else:
            vals = [r[k] for r in res for k in figure[rid]]
            sg = f"{min(vals):.3f} / {tt[figure[rid][0]]:.3f} / {max(vals):.3f}"
        vres = next((ds.result_text(v) for v in verdicts if v["id"] == rid), "")
        L.append(f"| {rid} | {r0.brief} | {r0.limit_text()} | {skt} | {r1.limit_text()} | {sg} ({vres}) |")
    k = s.inputs
    from blocks.element import sizing as sky_sizing      # the SKY130 element's sizing (same shared code)
    sk = sky_sizing.element_sizing()
    sky_gate = sk.gate_area_um2() / 1e6
    sky_rlen = sum(r.nseg * r.l for r in sk.res)
    cmp_rows = ["", "| figure | SKY130 | SG13G2 |", "|---|---|---|",
          "| gate capacitor | nfet_g5v0d10v5 (5 V oxide) in isolated p-well over deep n-well | sg13_hv_nmos (thick-gate oxide) in isolated p-well over nBuLay with NWell ring (isolbox) |",
          "| resistor | res_xhigh_po_0p35 (~2 kOhm/sq, +-15 %) | rppd, W = 0.5 um (260 ohm/sq, +-10 %, +170 ppm/K) |",
          f"| Cgg(0 V), tt 27 C (fF/um^2) | {sk.cgg0:.3f} | {k.cgg0:.3f} |",
          f"| Cgg(0.7 V)/Cgg(0 V) = k, tt 27 C | {sk.k_tune:.3f} | {k.k_tune:.3f} |",
          f"| ideal series tuning k^0.5 | {sk.k_tune ** 0.5:.3f} | {k.k_tune ** 0.5:.3f} |",
          f"| measured series tuning, tt 27 C | {sky.get('elem_tune_series', {}).get('typ', 'n/a')} | {tt['tune_series']:.3f} |",
          f"| measured bulk tuning, tt 27 C | {sky.get('elem_tune_bulk', {}).get('typ', 'n/a')} | {tt['tune_bulk']:.3f} |",
          f"| gate area (mm^2) | {sky_gate:.4f} | {s.gate_area_um2() / 1e6:.4f} |",
          f"| gate area ratio SG13G2/SKY130 | 1 | {s.gate_area_um2() / 1e6 / sky_gate:.3f} |",
          f"| resistor body length (um) | {sky_rlen:.0f} | {sum(r.ninst * r.legs * r.l for r in s.res):.0f} |",
          f"| layout area (mm^2) | {sky.get('elem_area', {}).get('typ', 'n/a')} | {info['area_mm2']:.4f} ({info['bbox_w_um']:.1f} x {info['bbox_h_um']:.1f} um) |",
          f"| area ratio SG13G2/SKY130 | 1 | {info['area_mm2'] / float(sky['elem_area']['typ']):.3f} |" if sky.get("elem_area") else "",
          f"| series tuning ratio SG13G2/SKY130 (tt 27 C) | 1 | {tt['tune_series'] / float(sky['elem_tune_series']['typ']):.3f} |" if sky.get("elem_tune_series") else "",
          f"| bulk tuning ratio SG13G2/SKY130 (tt 27 C) | 1 | {tt['tune_bulk'] / float(sky['elem_tune_bulk']['typ']):.3f} |" if sky.get("elem_tune_bulk") else ""]
    L += [""] + [x for x in cmp_rows[1:] if x]
    # ---- corners
    L += ["", "## Corners and temperatures", "", f"{len(res)} conditions.", "",
          "| corner | T (C) | Ca(0 V) | Ca(0.7 V) | series ratio | phase 0 V | phase 0.7 V | phase VB 0.9 V | Ca(VB 0.9 V) | bulk ratio | I_bulk (uA) | V(p-well) (V) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in res:
        L.append(f"| {r['corner']} | {r['temp_C']:g} | {r['ca0']:.3f} | {r['ca_s']:.3f} | {r['tune_series']:.3f} | "
                 f"{r['phase0']:.2f} | {r['phase_s']:.2f} | {r['phase_b']:.2f} | {r['ca_b']:.3f} | {r['tune_bulk']:.3f} | "
                 f"{r['ib_uA']:.2f} | {r['vpw']:.3f} |")
    # ---- MC
    ca = np.array([m["ca0"] for m in mc])
    ph = np.array([m[k] for m in mc for k in ("phase0", "phase_s", "phase_b")])
    ts = np.array([m["tune_series"] for m in mc])
    tb = np.array([m["tune_bulk"] for m in mc])
    L += ["", "## Monte Carlo (mismatch)", "",
          f"{len(mc)} runs, seeds {mc[0]['seed']}..{mc[-1]['seed']} (`.option seed`), tt 27 C, sections "
          "`mos_tt_mismatch` and `res_typ_mismatch`: the kit draws per device instance (agauss/gauss in each "
          "subcircuit: Vth and mobility of sg13_hv_nmos scaled by 1/sqrt(W L m), rppd sheet, W and L).", "",
          "| figure | mean | sigma | min | max |", "|---|---|---|---|---|",
          f"| Ca(0 V) (nF/s^0.5) | {ca.mean():.4f} | {ca.std(ddof=1):.4f} | {ca.min():.4f} | {ca.max():.4f} |",
          f"| worst phase (deg) | {ph.mean():.3f} | {ph.std(ddof=1):.3f} | {ph.min():.3f} | {ph.max():.3f} |",
          f"| series tuning | {ts.mean():.4f} | {ts.std(ddof=1):.4f} | {ts.min():.4f} | {ts.max():.4f} |",
          f"| bulk tuning | {tb.mean():.4f} | {tb.std(ddof=1):.4f} | {tb.min():.4f} | {tb.max():.4f} |"]
    mcv = bench.judge_rows([{**m, "ib_uA": 0.0} for m in mc])
    L += ["", "MC against the rows: " + "; ".join(f"{rid} {'PASS' if mcv[rid][0] else 'FAIL'} (worst {mcv[rid][1]:.3f})"
                                               for rid in ("elem_phase", "elem_ca_nominal", "elem_tune_series", "elem_tune_bulk"))]
    ok_all &= all(mcv[rid][0] for rid in ("elem_phase", "elem_ca_nominal", "elem_tune_series", "elem_tune_bulk"))
    # ---- THD and noise
    sky_thd, sky_noise = sky130_thd_noise()
    src = f"SKY130 column: read from the committed {SKY130_DATASHEETS[0]}."
    L += ["", "## Distortion of the current at 10 kHz (tt, 27 C)", ""]
    if thd is not None:
        L += ["Sine drive on IN (DC bias + amplitude), tb/thd.spice, 15 periods, harmonics 2-9 of the last 5 "
              "(the SKY130 element's measure).  " + src, "",
              "| bias (V) | amplitude (mV) | SG13G2 THD (%) | SKY130 THD (%) |", "|---|---|---|---|"]
        for (v, a), x in thd.items():
            sk_ = sky_thd.get((v, round(a * 1e3)))
            L.append(f"| {v:.1f} | {a * 1e3:.0f} | {x:.3f} | {'n/a' if sk_ is None else f'{sk_:.3f}'} |")
        L += ["", "No spec row (as on SKY130).  A likely cause of the higher THD, not isolated by a bench: at 0 V the SG13G2 gate capacitors sit on the steep side of their "
              "C-V curve (its minimum is near +0.3 V, not at 0 V as on SKY130), so the current is less linear there."]
    else:
        L += ["Long form only (`make element_sg13g2`)."]
    L += ["", "## Noise (tt, 27 C)", "",
          "Open-circuit voltage noise at IN (tb/noise.spice) against sqrt(4kT Re Z): the kit's rppd (r3_cmc) "
          "model carries its thermal noise, so no model flag is needed (SKY130: res_xhigh_po only with noisy=1).  "
          + src, "",
          "| f | SG13G2 sqrt(4kT Re Z) | SG13G2 simulated | SKY130 sqrt(4kT Re Z) | SKY130 simulated (noisy=1) |",
          "|---|---|---|---|---|"]
    for f0 in (100.0, 1e3, 1e4, 1e5, 1e6):
        sk_ = sky_noise.get(f0)
        L.append(f"| {f0:g} Hz | {bench.noise_at(noise, f0, 'ref') * 1e9:.1f} | {bench.noise_at(noise, f0) * 1e9:.1f} | "
                 f"{'n/a' if sk_ is None else f'{sk_[0]:.1f}'} | {'n/a' if sk_ is None else f'{sk_[1]:.1f}'} |")
    L += ["", "(nV/rtHz)"]
    # ---- devices
    L += ["", "## Devices (blocks/element_sg13g2/device_data.json)", "",
          "| corner | T (C) | Cgg(-1 V) | Cgg(0 V) | Cgg(0.3 V) | Cgg(0.7 V) | Cgg(2 V) |", "|---|---|---|---|---|---|---|"]
    for c in ("tt", "ss", "ff", "sf", "fs"):
        for t in kit.TEMPS:
            L.append(f"| {c} | {t:g} | " + " | ".join(f"{dd.cgg_at(v, c, t):.3f}" for v in (-1.0, 0.0, 0.3, 0.7, 2.0)) + " |")
    L += ["", "| resistor (W = 0.5 um) | corner | -40 C (ohm/um) | 27 C | 85 C | R(85)/R(27) |", "|---|---|---|---|---|---|"]
    for dev in ("rppd", "rhigh"):
        for c in ("tt", "rlo", "rhi"):
            v = [dd.res(dev, c, t)[1] for t in kit.TEMPS]
            L.append(f"| {dev} | {c} | {v[0]:.1f} | {v[1]:.1f} | {v[2]:.1f} | {v[2] / v[1]:.3f} |")
    # ---- layout
    L += ["", "## Layout and sign-off", "",
          f"Cell {info['bbox_w_um']:.2f} x {info['bbox_h_um']:.2f} um = {info['area_mm2']:.4f} mm^2 "
          f"({info['rows']} rows of gate fingers; isolation box {info['iso_w_um']} x {info['iso_l_um']} um)."]
    if "signoff" in lay:
        so = lay["signoff"]
        L += [f"- Magic DRC, kit set-up `libs.tech/magic/ihp-sg13g2.magicrc`, style drc(full): **{so['drc_magic']} errors**",
              f"- Kit KLayout DRC (`run_drc.py`, every table and the extra rule set, density off): "
              f"**{so['drc_klayout']} violations**",
              f"- **LVS of record**: Magic extraction (kit set-up) + netgen (`libs.tech/netgen/ihp-sg13g2_setup.tcl`) "
              f"against the schematic netlist without its isolbox instance (Magic has no isolbox device; its "
              f"substrate rule separates the p-well under nBuLay, so the FET bulks are net VB apart from RET), "
              f"plus the device comparison per model, W per finger and L (exact counts): "
              f"**{'PASS' if so['lvs_pass'] else 'FAIL'}** ({'; '.join(so['lvs_lines'])}; devices: {so['lvs_devices']})",
              f"- ISO tie, a **geometric check, not LVS** (neither LVS can see the ISO connection, README \"Sign-off\"): "
              f"the ISO-labelled Metal1 contacts N+ tap in the NWell ring over the nBuLay: {so['iso_tie']}",
              f"- Kit KLayout LVS (`run_lvs.py`), second opinion: {so['klayout_lvs']} (devices and nets matched; its "
              f"ISO port is unreachable for the same reason)",
              f"- sign-off verdict: **{'PASS' if so['pass'] else 'FAIL'}**"]
        ok_all &= bool(so["pass"])
    else:
        L += ["- sign-off not run in this form (the long form runs it; `make element_sg13g2-signoff`)"]
    L += ["", "## Post-extraction (Magic, C only)", ""]
    if do_pex:
        from . import pex
        t3 = time.time()
        net, n_c, pres = pex.run(gds if do_signoff else None)
        times["pex"] = time.time() - t3
        pv = bench.judge_rows(pres)
        L += [f"Magic (kit set-up `libs.tech/magic/ihp-sg13g2.magicrc`) extracted the layout's {sum(c.nf for c in s.caps)} "
              f"gate fingers, {sum(r.ninst for r in s.res)} rppd segments and {n_c} parasitic capacitors (cthresh 0, "
              "no wire resistance); the benches ran on that netlist.", "",
              "| corner | T (C) | Ca(0 V) | series ratio | bulk ratio | worst phase | I_bulk (uA) |", "|---|---|---|---|---|---|---|"]
        for r in pres:
            wph = max((r["phase0"], r["phase_s"], r["phase_b"]), key=lambda v: abs(v + 45))
            L.append(f"| {r['corner']} | {r['temp_C']:g} | {r['ca0']:.3f} | {r['tune_series']:.3f} | {r['tune_bulk']:.3f} | "
                     f"{wph:.2f} | {r['ib_uA']:.2f} |")
        L += ["", "Rows after extraction: " + "; ".join(f"{rid} {'PASS' if v[0] else 'FAIL'} (worst {v[1]:.3f})"
                                                    for rid, v in pv.items()),
              ""]
        ok_all &= all(v[0] for v in pv.values())
    else:
        L += ["Not run in this form (the long form runs it; `make element_sg13g2-pex`).", ""]
    return verdicts, [L], ok_all, dd, zac, times


def main(argv=None):
    ap = argparse.ArgumentParser(description="SG13G2 element datasheet")
    ap.add_argument("--long", action="store_true", help="every corner x temperature, 30 MC runs, sign-off, "
                    "post-extraction; writes blocks/element_sg13g2/datasheet.md + plots/")
    ap.add_argument("--no-signoff", action="store_true")
    a = ap.parse_args(argv)
    log = lambda m: print(m, flush=True)
    do_so = a.long and not a.no_signoff
    verdicts, sections, ok, dd, zac, times = generate(a.long, do_signoff=do_so, do_pex=do_so, log=log)
    out = kit.HERE if a.long else kit.BUILD / "datasheet"
    intro = ["Generated by `python -m cpelab.blocks element_sg13g2 datasheet" + (" --long" if a.long else "") +
             "` (" + ("long form" if a.long else f"short form: {len(bench.SHORT_CONDITIONS)} conditions, "
                      f"{MC_SHORT} MC runs") + ").  Every figure was measured by the benches in "
             "`blocks/element_sg13g2/tb/` (cpelab.bench declarations in `benches.py`) on the netlist of "
             "`cpe_element_sg13g2.sch` (xschem, the kit's symbols) with the kit's ngspice models "
             "(`cornerMOShv.lib`, `cornerRES.lib`, `cornerDIO.lib`, PSP/r3_cmc OSDI).", "",
             "Bench conditions: RET 0 V; VB through 10 kOhm, AC-grounded to RET by 1 uF (bench elements); ISO 1.2 V; "
             "voltage drive DC series bias + 1 V AC, Z = V/I; Ca = geometric mean of 1/(|Z| w^0.5) over 1-100 kHz "
             "(40 points/decade); phase = in-band phase farthest from -45 deg, over series 0 and 0.7 V and bulk 0 and "
             "0.9 V.  Corners: mos tt ss ff sf fs (res_typ), rlo = res_bcs and rhi = res_wcs (mos_tt); -40/27/85 C.  "
             "Verdicts on the SG13G2 column of spec/spec.yaml (limit_sg13g2); min/max over the corners and the MC runs, "
             "typ at tt 27 C.", ""]
    ds.write(out / "datasheet.md", "cpe_element_sg13g2 datasheet (IHP SG13G2)", intro, verdicts,
             "Specification rows (SG13G2 column of spec/spec.yaml)", sections, out / "plots")
    plots(dd, zac, out / "plots")
    ds.write(out / "datasheet.md", "cpe_element_sg13g2 datasheet (IHP SG13G2)", intro, verdicts,
             "Specification rows (SG13G2 column of spec/spec.yaml)", sections, out / "plots")
    ds.runtime_log(kit.BUILD / "runtime.log", "element_sg13g2", "long" if a.long else "short", times)
    ds.print_verdicts(verdicts)
    print(f"wrote {out / 'datasheet.md'}; all SG13G2 element rows {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
