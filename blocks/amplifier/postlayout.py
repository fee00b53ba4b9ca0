"""Post-layout figures of chopper_ia: the amplifier's own benches (characterise.gain / mc / psrr /
noise_static) on the extracted netlist of its layout, beside the same benches on the schematic.

    python -m blocks.amplifier.postlayout            # short form (CI): build/amplifier/postlayout/postlayout.md
    python -m blocks.amplifier.postlayout --long     # long form: blocks/amplifier/postlayout.md
    python -m blocks.amplifier.postlayout --long --rc   # R+C extraction: blocks/amplifier/postlayout_rc.md

Rows judged (spec/spec.yaml): amp_gain_post, amp_offset_post, amp_cmrr_post, amp_psrr_post,
amp_noise_post, amp_supply_post (limits of amp_gain, amp_offset, amp_cmrr, amp_psrr, amp_noise,
amp_supply), amp_area (information).  Exit status 1 if a limit row fails.
The extracted netlist replaces the schematic's netlist as $AMP in the same decks: same sources, loads
and measures, and the same clocks as the amplifier's datasheet: the clock block chop_clk driving the
switches (benches.clock_source("block"): its drawn level shifters at transistor level from the
amplifier's AVDD pin, the divider as the replay of its XSPICE model), in the CI form and the long form.
The noise row uses the static .noise method (switches held in phase 1, no clocks in that deck; the
chopped in-band noise is the amplifier devices' white floor plus the on-chip resistors and the
source: characterise.noise_static / fet_fit), on the extracted netlist and on the schematic alike.
"""
from __future__ import annotations

import argparse
import os
import pickle
import sys
import time
from pathlib import Path

import numpy as np

from cpelab import datasheet as ds
from cpelab import spec
from cpelab.spice import BUILD

from . import characterise as ch

HERE = Path(__file__).resolve().parent
# CI: post-layout only (the schematic's own gain, offset, CMRR, PSRR figures are in the amplifier's CI
# datasheet); the static noise runs on both views (two .noise runs each, seconds), so the CI report
# compares pre and post with the same method.  The long form runs every bench on both views.
SHORT = {"corners": [("tt", 27.0, 3.3)], "seeds": [1, 2, 3, 4], "psrr_seeds": [1], "pre": False,
         "pre_noise": True, "clocks": "block", "per_job": 1}
LONG = {"corners": [(c, t, v) for c in ("tt", "ss", "ff", "sf", "fs") for t in (-40.0, 27.0, 85.0)
                    for v in (3.3,)] + [("ff", 85.0, 3.6), ("ss", -40.0, 3.0)],
        "seeds": list(range(1, 31)), "psrr_seeds": list(range(1, 11)), "pre": True, "pre_noise": True,
        "clocks": "block", "per_job": 2}
# a reduced R+C set (`--long --rc --reduced`) for when the full one does not fit in the time at hand;
# the committed postlayout_rc.md is the full set
LONG_RC_REDUCED = dict(LONG, corners=[("tt", 27.0, 3.3)], seeds=[1, 2, 3, 4], psrr_seeds=[1, 2])
# timeout factor of every chopped run on an extracted netlist (more nodes than the schematic)
TIMEOUT_SCALE = {"c": 2.0, "rc": 4.0}


def extracted(mode: str = "c", gds: Path | None = None, log=print) -> tuple[Path, Path]:
    """(extracted netlist for the benches, GDS); builds the layout when no GDS is given."""
    from .signoff import FLOW
    if gds is None:
        gds = FLOW.OUT / f"{FLOW.TOP}.gds"
        if not gds.is_file():
            log(f"building the layout into {gds}")
            gds = FLOW.build_layout()
    ex = FLOW.extract_for_bench(Path(gds), mode)
    return Path(ex.path).resolve(), Path(gds)


def collect(form: dict, mode: str = "c", gds: Path | None = None, log=print, amp_post: Path | None = None,
            kit_r: bool | None = None, tag: str = "pl") -> dict:
    """kit_r (default: the long forms): the kit's own res_xhigh_po model in the chopped benches, as
    the amplifier's long-form datasheet; otherwise its constant-value stand-in (CI form).  Every chopped
    bench runs with form["clocks"] driving the switches (the clock block)."""
    kit_r = (form is not SHORT) if kit_r is None else kit_r
    saved = ch.b.LINEAR_R, ch.b.TIMEOUT_SCALE
    ch.b.LINEAR_R = not kit_r
    ch.b.TIMEOUT_SCALE = TIMEOUT_SCALE.get(mode, 1.0)
    try:
        with ch.b.clock_source(form.get("clocks", "block")):
            res = _collect(form, mode, gds, log, amp_post, tag)
    finally:
        ch.b.LINEAR_R, ch.b.TIMEOUT_SCALE = saved
    res["res_model"] = "kit" if kit_r else "stand-in"
    res["clocks"] = form.get("clocks", "block")
    return res


def pex_tb() -> Path:
    """The amplifier's decks for the extracted netlist: a copy of tb/ in build/ whose `.nodeset`
    lines keep only the nodes on the cell's pins (v(OUTP), v(OUTN)): the schematic's internal
    names (xa.fbp, xa.a_o1 ...) do not exist in the extracted netlist (Magic names them a_x_y#).
    Source stepping (.option gminsteps=0), the fix for the false operating point, is kept.
    Each file is written to a temporary name and renamed over the old one, so two processes (the
    C-only and the R+C long forms) may call this at once: the content is the same for both."""
    import re
    src, dst = ch.b.HERE / "tb", BUILD / "amplifier/postlayout/tb"
    dst.mkdir(parents=True, exist_ok=True)
    for f in sorted(src.iterdir()):
        if not f.is_file():
            continue
        t = f.read_text()
        if f.suffix == ".spice":
            t = re.sub(r"(?im)^\.nodeset\s+(.*)$", lambda m: ".nodeset " + " ".join(
                x for x in re.findall(r"v\([^)]*\)=\S+", m.group(1)) if "." not in x.split(")")[0]), t)
        tmp = dst / f".{f.name}.{os.getpid()}"
        tmp.write_text(t)
        os.replace(tmp, dst / f.name)
    return dst


def run_parallel(tasks: list, workers: int | None = None) -> list:
    """Run bench calls (zero-argument callables, each running its simulators one at a time) side by
    side on `workers` threads (default benches.n_workers: CPELAB_JOBS / the cores this process may use,
    at most benches.MAX_WORKERS), so at most `workers` simulators run at once and no core idles at the
    tail of one bench while the next waits (gain 1 run, Monte Carlo 2, PSRR 1 in CI: 2 cores).
    Returns the results in task order.  The decks' shared inputs (amplifier and clock netlists, the
    divider replay, model files) are made before the threads start (warm_up)."""
    from concurrent.futures import ThreadPoolExecutor
    b = ch.b
    n = workers or b.n_workers(len(tasks))
    saved = b.MAX_WORKERS
    b.MAX_WORKERS = 1
    try:
        with ThreadPoolExecutor(max(1, n)) as pool:
            futs = [pool.submit(t) for t in tasks]
            return [f.result() for f in futs]
    finally:
        b.MAX_WORKERS = saved


def warm_up(amp: Path | None, corners, mm: bool = True):
    """Fill one deck of each kind before the threads start: netlists (xschem), the divider replay and
    the model files are written once, not raced for."""
    js = ch.gain_jobs(corners, tag="warmup", amp=amp)
    for j in js:
        j.to_job().text()
        if mm:
            j.mm = True
            j.to_job().text()


def _collect(form, mode, gds, log, amp_post, tag="pl") -> dict:
    from functools import partial
    times = {}
    t0 = time.time()
    if amp_post is None:
        amp_post, gds = extracted(mode, gds, log)
    times[f"pex_{mode}"] = time.time() - t0
    log(f"extracted netlist: {amp_post}")
    res = {"netlist": amp_post, "gds": gds, "mode": mode, "times": times,
           "seeds": list(form["seeds"]), "psrr_seeds": list(form.get("psrr_seeds", []))}
    views = (("pre", None), ("post", amp_post)) if form.get("pre", True) else (("post", amp_post),)
    pj = form.get("per_job") or 1
    for view, amp in views:
        t1 = time.time()
        saved = ch.b.TB
        if amp is not None:
            ch.b.TB = pex_tb()
        try:
            # post-layout tags carry the extraction mode, so the C-only and R+C runs never share a folder
            vt = f"{tag}_{view}" + (f"_{mode}" if amp is not None else "")
            seeds, ps = list(form["seeds"]), list(form.get("psrr_seeds") or [])
            log(f"{view}: gain over {len(form['corners'])} corners, Monte Carlo seeds {_seeds(seeds)}, PSRR seeds "
                f"{_seeds(ps)} ({ch.b.CLOCK_SOURCE} clocks), static .noise: in parallel")
            # longest first (Monte Carlo groups), so the last runs to finish are short ones
            tasks = [("mc", partial(ch.mc, seeds[i:i + pj], amp=amp, tag=f"{vt}_mc", times=times, per_job=pj))
                     for i in range(0, len(seeds), pj)]
            tasks += [("psrr", partial(ch.psrr, ps[i:i + pj], amp=amp, tag=f"{vt}_psrr", times=times, per_job=pj))
                      for i in range(0, len(ps), pj)]
            tasks += [("gain", partial(ch.gain, [c], amp=amp, tag=f"{vt}_gain", times=times)) for c in form["corners"]]
            tasks += [("noise", partial(ch.noise_static, amp=amp, times=times, tag=f"{vt}_noise"))]
            warm_up(amp, form["corners"][:1])
            out = run_parallel([t for _, t in tasks])
            for key in ("gain", "mc", "psrr"):
                rs = [r for (k, _), rr in zip(tasks, out) if k == key for r in rr]
                if rs or key != "psrr":
                    res[f"{key}_{view}"] = rs
            res[f"noise_{view}"] = noise_figure(next(rr for (k, _), rr in zip(tasks, out) if k == "noise"))
        finally:
            ch.b.TB = saved
        log(f"{view}: {time.time() - t1:.0f} s")
    if "noise_pre" not in res and form.get("pre_noise"):
        res["noise_pre"] = noise_figure(ch.noise_static(times=times, tag=f"{tag}_pre_noise"))
    return res


def noise_figure(ns: dict, temp: float = 27.0, r_src: float = 1e3) -> dict:
    """In-band (100 Hz-1 kHz) input noise after chopping by the static method: chopping moves the
    amplifier devices' 1/f noise to f_chop and leaves their white floor (characterise.fet_fit: the
    kit-resistor .noise run minus the source's 4kTR, minimum over 2-100 kHz), to which the on-chip
    resistors (linear-model run minus kit run over the band; ngspice gives the kit's res_xhigh_po no
    noise) and the 1 kOhm source add.  Every part in nV/rtHz."""
    fit = ch.fet_fit(ns, r_src, temp)
    f = ns["f"]
    band = (f >= 100) & (f <= 1000)
    s_res = max(float(np.mean(ns["s_lin"][band] - ns["s_kit"][band])), 0.0)
    s_src = 4 * 1.380649e-23 * (temp + 273.15) * r_src
    tot = fit["floor"] + s_res + s_src
    nv = lambda x: float(np.sqrt(max(x, 0.0)) * 1e9)                                 # noqa: E731
    return {"total_nV": nv(tot), "devices_nV": nv(fit["floor"]), "resistors_nV": nv(s_res),
            "source_nV": nv(s_src), "fc_kHz": fit["fc"] / 1e3,
            "static_band_nV": nv(float(np.mean(ns["s_lin"][band])))}


def fallbacks(res: dict, view: str) -> list[str]:
    """The kit-resistor runs of a view that landed on a non-physical solution of the expression and
    were repeated with the stand-in (characterise.gain / mc / psrr)."""
    out = [f"gain {x['corner']} {x['temp']:g} C {x['vdd']:g} V (kit run: gain {x['kit_run']['gain']:.3f}, "
           f"outputs' common mode {x['kit_run']['vo_cm']:.3f} V)" for x in res.get(f"gain_{view}", []) if x.get("fallback")]
    out += [f"Monte Carlo seed {x['seed']} (kit run: outputs' common mode {x['kit_run']['vo_cm']:.3f} V)"
            for x in res.get(f"mc_{view}", []) if x.get("fallback")]
    out += [f"PSRR seed {x['seed']} (kit run: outputs' common mode {x['kit_run']['vo_cm']:.3f} V, I(AVDD) "
            f"{x['kit_run']['idd_uA']:.1f} uA)" for x in res.get(f"psrr_{view}", []) if x.get("fallback")]
    return out


def stuck(res: dict, view: str) -> list[str]:
    """Runs stuck after the fallback (outputs' common mode off VCM by > 0.1 V): a state of the circuit."""
    from . import benches as b
    return ([f"gain {x['corner']} {x['temp']:g} C {x['vdd']:g} V" for x in res.get(f"gain_{view}", [])
             if abs(x["vo_cm"] - b.VCM) > 0.1]
            + [f"Monte Carlo seed {x['seed']}" for x in res.get(f"mc_{view}", []) if x.get("stuck")])


def divider_supply_uA() -> tuple[float, str]:
    """The clock divider's own DVDD + MCLK-input current, which its XSPICE model in the benches does not
    draw: the same transistor-level figure the amplifier's datasheet adds (blocks/clocks/datasheet.md)."""
    from .datasheet import divider_supply
    d = divider_supply()
    return d["i_dvdd_uA"] + d["i_mclk_uA"], d["cond"]


def figures(res: dict, view: str = "post") -> dict:
    """The judged figures of one view (None: that bench was not run)."""
    g = res.get(f"gain_{view}")
    mc = res.get(f"mc_{view}")
    ps = res.get(f"psrr_{view}")
    nz = res.get(f"noise_{view}")
    out = {"gain": [x["gain"] for x in g] if g else None}
    out["offset"] = ch.b.mc_stat([x["offset_uV"] for x in mc]) if mc else None
    # a stuck Monte Carlo run has no CMRR figure either (its outputs sit off the common mode)
    out["cmrr"] = ([(-float("inf") if x.get("stuck") else x.get("cmrr_dB", float("nan"))) for x in mc]
                   if mc else None)
    out["psrr"] = [x["psrr_avdd_dB"] for x in ps] if ps else None
    out["psrr_avss"] = [x["psrr_avss_dB"] for x in ps] if ps else None
    out["noise"] = nz
    i_div = res.get("i_div_uA", 0.0)
    out["supply"] = [x["idd_uA"] + x.get("idvdd_uA", 0.0) + i_div for x in g] if g else None
    return out


def verdicts(res: dict, rows: dict | None = None) -> list[dict]:
    """Every post-layout row whose bench is in `res` (the lab 05 grader passes gain and offset only)."""
    rows = rows or spec.load()
    fig = figures(res, "post")
    out = []
    g = fig["gain"]
    out.append(ds.verdict(rows, "amp_gain_post", g, g[0], [min(g), max(g)]))
    st = fig["offset"]
    out.append(ds.verdict(rows, "amp_offset_post", [st["mean_abs_3s"]], st["mean_abs_3s"], [st["mean_abs_3s"]],
                          f"{st['n']} seeds"))
    if fig["cmrr"] is not None and all("cmrr_dB" in x for x in res["mc_post"]):
        c = fig["cmrr"]
        out.append(ds.verdict(rows, "amp_cmrr_post", c, float(np.median(c)), [min(c)], f"{len(c)} seeds"))
    if fig["psrr"] is not None:
        p = fig["psrr"]
        out.append(ds.verdict(rows, "amp_psrr_post", p, float(np.median(p)), [min(p)], f"{len(p)} seeds"))
    if fig["noise"] is not None:
        n = fig["noise"]["total_nV"]
        out.append(ds.verdict(rows, "amp_noise_post", [n], n, [n], "static .noise method"))
    i = fig["supply"]
    out.append(ds.verdict(rows, "amp_supply_post", i, i[0], [max(i)]))
    if res.get("gds"):
        from .signoff import FLOW
        a = FLOW.bbox_area_mm2(Path(res["gds"]))
        out.append(ds.verdict(rows, "amp_area", [a], a, [a]))
    return out


def nonoverlap_probe(mode: str = "c", tnovs=(100e-9, 781e-9), gds: Path | None = None, log=print) -> list[dict]:
    """Diagnostic (README 'Post-layout'): the nominal post-layout gain run at tt 27 C 3.3 V (stand-in
    resistor) with voltage-source clocks of each non-overlap in `tnovs` and with the clock block (whose
    non-overlap is one master period, 781 ns): shows which clock property moves the layout's offset."""
    amp, _ = extracted(mode, gds, log)
    b = ch.b
    saved = b.TB, b.LINEAR_R, b.TIMEOUT_SCALE
    b.TB, b.LINEAR_R, b.TIMEOUT_SCALE = pex_tb(), True, TIMEOUT_SCALE.get(mode, 1.0)
    try:
        jobs = []
        for tnov in tnovs:
            j = ch.gain_jobs([("tt", 27.0, 3.3)], tag=f"probe_{mode}_ideal_tnov{tnov * 1e9:.0f}", amp=amp)[0]
            j.tnov, j.clk_src = tnov, "ideal"
            jobs.append(j)
        j = ch.gain_jobs([("tt", 27.0, 3.3)], tag=f"probe_{mode}_block", amp=amp)[0]
        j.clk_src = "block"
        jobs.append(j)
        wds = b.run_jobs(jobs)
    finally:
        b.TB, b.LINEAR_R, b.TIMEOUT_SCALE = saved
    out = []
    for j, wd, lab in zip(jobs, wds, [f"voltage sources, non-overlap {t * 1e9:.0f} ns" for t in tnovs] + ["clock block"]):
        r = b.gain_figures(b.read(wd / "g.dat", ch.TSTOP))
        out.append({"clocks": lab, "gain": r["gain"], "offset_uV": r["offset_uV"], "ripple_mV": r["ripple_mV"]})
        log(f"{mode} {lab}: gain {r['gain']:.4f}, offset {r['offset_uV']:.2f} uV, ripple {r['ripple_mV']:.2f} mV")
    return out


# ----------------------------------------------------------------------------- planted faults
# Circuit faults planted into a COPY of the extracted netlist (kit devices only, as a layout would
# draw them), one per new post-layout row; tests/test_amp_layout_proof.py shows each one fails it.
FAULTS = {
    "miller_a": "op-amp A's Miller capacitor drawn twice (a second 70 x 70 um MIM in parallel with the one on "
                "OUTP): A's gain-bandwidth halves, the two followers' errors differ -> amp_cmrr_post",
    "supply_fb": "a 70 x 70 um MIM (9.8 pF) from AVDD onto the feedback node FBP (a supply plate over the "
                 "feedback node): supply ripple injected through R2 -> amp_psrr_post",
    "input_string": "INP reaches the cell through 8 res_xhigh_po units in series (500 kOhm, a mis-wired input "
                    "route): their thermal noise at the input -> amp_noise_post",
}


def _mim(lines: list[str], on: str, w: str) -> list[str]:
    """The extracted MIM instances of width `w` with `on` as one terminal."""
    out = [ln for ln in lines if ln.startswith("X") and "sky130_fd_pr__cap_mim_m3_1" in ln
           and on in ln.split()[1:3] and f"w={w}" in ln.split()]
    if not out:
        raise ValueError(f"no {w} um MIM on {on} in the extracted netlist")
    return out


def plant(netlist: Path, kind: str, out: Path) -> Path:
    """A copy of the extracted netlist `netlist` with the circuit fault `kind` (FAULTS) at `out`."""
    lines = Path(netlist).read_text().splitlines()
    end = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".ends"))
    if kind == "miller_a":
        tok = _mim(lines, "OUTP", "70")[0].split()
        add = [f"XFAULT_CM {tok[1]} {tok[2]} sky130_fd_pr__cap_mim_m3_1 l=70 w=70"]
    elif kind == "supply_fb":
        tok = _mim(lines, "OUTP", "32")[0].split()        # CFP: FBP - OUTP (2 pF across R2)
        fbp = tok[1] if tok[2] == "OUTP" else tok[2]
        add = [f"XFAULT_PS {fbp} AVDD sky130_fd_pr__cap_mim_m3_1 l=70 w=70"]
    elif kind == "input_string":
        h = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt"))
        h_end = h + 1
        while h_end < len(lines) and lines[h_end].startswith("+"):
            h_end += 1
        for i in range(h_end, end):
            t = lines[i].split()
            if "INP" in t[1:]:
                lines[i] = " ".join([t[0]] + ["INP_FAULT" if x == "INP" else x for x in t[1:]])
        nodes = ["INP"] + [f"inp_fault_{k}" for k in range(1, 8)] + ["INP_FAULT"]
        add = [f"XFAULT_R{k} {a} {b} AVSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5"
               for k, (a, b) in enumerate(zip(nodes, nodes[1:]))]
    else:
        raise ValueError(f"unknown fault {kind!r}: {sorted(FAULTS)}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines[:end] + [f"* planted fault {kind}: {FAULTS[kind]}"] + add + lines[end:]) + "\n")
    return out


def _f(x, fmt="{:.2f}") -> str:
    return "-" if x is None or (isinstance(x, float) and np.isnan(x)) else fmt.format(x)


def side_by_side(res: dict) -> list[str]:
    mode = "C-only" if res["mode"] == "c" else "R+C"
    L = [f"## Pre- and post-layout ({mode} extraction)", ""]
    pre_run = "gain_pre" in res
    if not pre_run:
        L += ["CI form: gain, Monte Carlo and PSRR post-layout only ('-': the pre-layout view of those runs in the "
              "long form); the static noise runs on both views.", ""]
    L += ["| corner | temp C | VDD V | gain pre | gain post | offset pre uV | offset post uV | "
          "ripple pre mV | ripple post mV | I(AVDD) pre uA | I(AVDD) post uA | Zin pre MOhm | Zin post MOhm |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    pre = res.get("gain_pre") or [None] * len(res["gain_post"])
    for a, b in zip(pre, res["gain_post"]):
        a = a or {}
        L.append(f"| {b['corner']} | {b['temp']:g} | {b['vdd']:g} | {_f(a.get('gain'), '{:.3f}')} | {b['gain']:.3f} | "
                 f"{_f(a.get('offset_uV'))} | {b['offset_uV']:.2f} | {_f(a.get('ripple_mV'), '{:.3f}')} | "
                 f"{b['ripple_mV']:.3f} | {_f(a.get('idd_uA'))} | {b['idd_uA']:.2f} | {_f(a.get('zin_Mohm'), '{:.0f}')} | "
                 f"{b['zin_Mohm']:.0f} |")
    L += ["", "Gain runs: nominal netlist (no mismatch), 5 mV peak differential at 1 kHz, 1 kOhm source; "
          "the offset column is the output mean / gain of that run (layout asymmetry only).  I(AVDD) includes the "
          "clock block's level shifters and non-overlap drivers (they draw from the amplifier's AVDD pin)." +
          (f"  amp_supply_post adds the divider's {res['i_div_uA']:.3f} uA (transistor level, {res['i_div_cond']}; its "
           "XSPICE model in the bench draws nothing)." if res.get("i_div_uA") else ""), ""]
    fp, fo = figures(res, "pre"), figures(res, "post")
    L += ["| tt 27 C 3.3 V, 1 kOhm source | pre | post |", "|---|---|---|"]
    sp, so = fp["offset"], fo["offset"]
    for k, lab in (("mean", "offset mean uV"), ("sigma", "offset sigma uV"),
                   ("mean_abs_3s", "offset abs(mean) + 3 sigma uV"), ("worst", "offset worst uV")):
        L.append(f"| {lab} (Monte Carlo, seeds {_seeds(res['seeds'])}) | {_f(sp[k] if sp else None)} | {_f(so[k])} |")
    L.append(f"| CMRR 1 kHz worst dB (same runs) | {_f(min(fp['cmrr']) if fp['cmrr'] else None, '{:.1f}')} | "
             f"{_f(min(fo['cmrr']), '{:.1f}')} |")
    L.append(f"| ripple at 10 kHz, Monte Carlo worst mV | "
             f"{_f(max(x['ripple_mV'] for x in res['mc_pre']) if res.get('mc_pre') else None, '{:.1f}')} | "
             f"{max(x['ripple_mV'] for x in res['mc_post']):.1f} |")
    if fo["psrr"]:
        L.append(f"| PSRR AVDD 1 kHz worst dB (seeds {_seeds(res['psrr_seeds'])}) | "
                 f"{_f(min(fp['psrr']) if fp['psrr'] else None, '{:.1f}')} | {min(fo['psrr']):.1f} |")
        L.append(f"| PSRR AVSS bounce 2 kHz worst dB (same runs) | "
                 f"{_f(min(fp['psrr_avss']) if fp['psrr_avss'] else None, '{:.1f}')} | {min(fo['psrr_avss']):.1f} |")
    for key, lab, fmt in (("total_nV", "noise 100 Hz-1 kHz, static method nV/rtHz (judged)", "{:.1f}"),
                          ("devices_nV", "- amplifier devices' white floor nV/rtHz", "{:.1f}"),
                          ("resistors_nV", "- on-chip resistors nV/rtHz", "{:.1f}"),
                          ("source_nV", "- 1 kOhm source nV/rtHz", "{:.1f}"),
                          ("fc_kHz", "unchopped 1/f corner kHz", "{:.2f}"),
                          ("static_band_nV", "unchopped band noise (static .noise, no chopping) nV/rtHz", "{:.1f}")):
        if fo["noise"]:
            L.append(f"| {lab} | {_f(fp['noise'][key] if fp['noise'] else None, fmt)} | {_f(fo['noise'][key], fmt)} |")
    L += ["", "Monte Carlo: per-instance mismatch in every device (amplifier and the clock block's shifters); "
          "post-layout every extracted finger is its own instance with its own draw (the schematic's devices are "
          "single instances), so pre and post are not the same samples.  PSRR: 10 mV at 1 kHz on the AVDD "
          "source and 10 mV at 2 kHz of ground bounce in AVSS, each through 2 nH + 0.1 Ohm, with mismatch.  "
          "Noise: static .noise (switches held in phase 1, clocks not in that deck), tt 27 C 3.3 V; the amplifier "
          "datasheet's judged noise comes from chopped transient-noise records (README.md), not run here.", ""]
    for view in ("pre", "post") if pre_run else ("post",):
        fb, st = fallbacks(res, view), stuck(res, view)
        L.append(f"- {view}: runs in which the kit's res_xhigh_po expression jumped to a non-physical solution and "
                 f"that were repeated with the linearised stand-in (same deck, seed, clocks, corner; README "
                 f"'Operating point'): {'; '.join(fb) if fb else 'none'}.")
        L.append(f"- {view}: stuck runs (outputs' common mode off VCM by > 0.1 V after that): "
                 f"{'; '.join(st) if st else 'none'}.")
    return L


def _seeds(s) -> str:
    s = list(s)
    if not s:
        return "-"
    return f"{s[0]}-{s[-1]}" if s == list(range(s[0], s[-1] + 1)) and len(s) > 2 else ", ".join(map(str, s))


CLOCK_TEXT = ("the clock block chop_clk driving the switches (its drawn 1.8 -> 3.3 V level shifters and non-overlap "
              "at transistor level, schematic netlist, from the amplifier's AVDD pin after the package model; the "
              "divider as the replayed waveform of its XSPICE fast model, MCLK 1.28 MHz, DVDD 1.8 V)")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true")
    ap.add_argument("--rc", action="store_true")
    ap.add_argument("--reduced", action="store_true", help="with --long --rc: tt 27 C gain, seeds 1-4, PSRR seeds 1-2")
    ap.add_argument("--gds", type=Path, default=None)
    ap.add_argument("--kit-r", choices=("yes", "no"), default=None,
                    help="res_xhigh_po model: the kit's (default in --long) or the stand-in (default in CI form)")
    ap.add_argument("--workers", type=int, default=None, help="parallel simulators (default benches.MAX_WORKERS = 3)")
    ap.add_argument("--reuse", action="store_true", help="keep finished runs whose deck is unchanged (build/amplifier/bench)")
    ap.add_argument("--rewrite", action="store_true", help="write the report again from the last collected results")
    ap.add_argument("--nonoverlap-probe", action="store_true", help="diagnostic only: nominal tt 27 C runs with "
                    "voltage-source clocks of 100 and 781 ns non-overlap and with the clock block (stand-in resistor)")
    a = ap.parse_args(argv)
    if a.nonoverlap_probe:
        nonoverlap_probe("rc" if a.rc else "c", gds=a.gds)
        return 0
    form = (LONG_RC_REDUCED if a.reduced else LONG) if a.long else SHORT
    mode = "rc" if a.rc else "c"
    kit_r = None if a.kit_r is None else a.kit_r == "yes"
    if a.workers:
        ch.b.MAX_WORKERS = max(1, a.workers)
    ch.b.REUSE = a.reuse
    name = f"postlayout{'_rc' if a.rc else ''}"
    saved = BUILD / f"amplifier/postlayout/collected_{'long' if a.long else 'short'}_{mode}.pickle"
    if a.rewrite:
        res = pickle.loads(saved.read_bytes())
    else:
        res = collect(form, mode, a.gds, kit_r=kit_r)
        saved.parent.mkdir(parents=True, exist_ok=True)
        saved.write_bytes(pickle.dumps(res))
    if res.get("clocks", "block") != "ideal":
        res["i_div_uA"], res["i_div_cond"] = divider_supply_uA()
    v = verdicts(res)
    md = (HERE if a.long else BUILD / "amplifier/postlayout") / f"{name}.md"
    sets = (f"gain {len(res['gain_post'])} corners, Monte Carlo seeds {_seeds(res['seeds'])}, PSRR seeds "
            f"{_seeds(res['psrr_seeds'])}, static noise tt 27 C")
    intro = [f"Generated by `python -m blocks.amplifier.postlayout{' --long' if a.long else ''}"
             f"{' --rc' if a.rc else ''}{' --reduced' if a.reduced else ''}`; layout by blocks/amplifier/placement.py, "
             f"{'C-only' if mode == 'c' else 'R+C'} extraction by the shared sign-off flow (Magic).  Short form in CI; "
             f"this is the {'long' if a.long else 'short'} form"
             + (" with the REDUCED R+C set (the full R+C set did not fit in the session; README 'Post-layout')"
                if a.reduced else "") + f": {sets}.  Clocks in every chopped run, pre and post: {CLOCK_TEXT}.  "
             "res_xhigh_po model in the chopped benches: "
             f"{'the kit' + chr(39) + 's own (a run that lands on a non-physical solution of its expression is repeated with the stand-in and named below)' if res['res_model'] == 'kit' else 'the constant-value stand-in (blocks/amplifier/models.py)'}.  "
             "What moves the offset after layout (the clock block's 781 ns non-overlap on the layout's asymmetry) and "
             "the numerical scatter between two extractions of the same layout: README.md, section 'Post-layout'.", ""]
    ds.write(md, f"chopper_ia after layout ({'C-only' if mode == 'c' else 'R+C'} extraction)", intro, v,
             "Post-layout rows", [side_by_side(res)])
    ds.runtime_log(BUILD / "amplifier/runtime.log", "amplifier",
                   f"{name}{'-long' if a.long else ''}{'-reduced' if a.reduced else ''}", res["times"])
    ds.print_verdicts(v)
    print(md)
    return 1 if ds.failed(v) else 0


if __name__ == "__main__":
    sys.exit(main())
