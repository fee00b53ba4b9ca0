"""Benches 1-7 of issue 10 for the chopper instrumentation amplifier, as functions.

Each function builds its jobs (benches.Job on tb/chopped.spice or tb/noise.spice), runs them in
parallel (at most benches.MAX_WORKERS simulators) and returns measured figures plus the wall time
of every run.  Transient lengths (README, "Bench lengths"): every chopped window starts at 0.2 ms
(40 closed-loop time constants of ~5 us after the operating point) and lasts 1 ms = one period of the
1 kHz test signal = ten chopping periods, so the lock-in at 1 kHz rejects the chopping ripple and
the window mean of the output is the offset.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from cpelab import spice

from . import benches as b

TSTOP = b.T_SETTLE + 1e-3
DM_AMP = 5e-3            # differential test amplitude (peak, EMF): output 0.5 V peak
CM_AMP = 0.1             # common-mode test amplitude (peak)
RIPPLE = 10e-3           # supply ripple / ground bounce amplitude (peak) at the source side
SEEDS_CI = list(range(1, 9))
SEEDS_LONG = list(range(1, 31))
T_NOISE_SHORT = 20.2e-3   # chopped / static noise transients (CI)
T_NOISE_LONG = 25.2e-3    # long form: NOISE_REPS_LONG records of 25 ms each, run in parallel
NOISE_REPS_LONG = 3
NOISE_SEG = 10e-3         # Welch segment (100 Hz bins)


def _dm(amp=DM_AMP, f=b.F_SIG):
    return {"DMP": f"sin(0 {amp / 2:g} {f:g})", "DMN": f"sin(0 {-amp / 2:g} {f:g})"}


def gain_jobs(corners, tag="gain", amp=None, clk="normal", src="r1k") -> list[b.Job]:
    """corners: list of (corner, temp, vdd)."""
    out = []
    for corner, temp, vdd in corners:
        out.append(b.Job(tag=f"{tag}_{corner.replace('+', '_')}_{temp:g}_{vdd:g}", corner=corner, temp=temp,
                         vdd=vdd, amp=amp, clk=clk, src=src, params=_dm(),
                         run=b.tran(TSTOP, "g.dat", b.VEC), expect=("g.dat",)))
    return out


KIT_FALLBACK = ("kit res_xhigh_po expression jumped to a non-physical solution (outputs' common mode off "
                "by > 0.1 V); this run repeated with the linearised stand-in")


def _nonphysical(r: dict) -> bool:
    """Outputs' common mode off by > 0.1 V, an output's mean outside the supplies by > 0.3 V, or the
    supply current flowing back into AVDD."""
    outs = r.get("out_mean_V", ())
    return (abs(r["vo_cm"] - b.VCM) > 0.1 or any(v < -0.3 or v > 3.9 for v in outs)
            or r.get("idd_uA", 1.0) < 0)


def _standin_rerun(job: b.Job, times) -> Path:
    """The same job (deck, seed, clocks, corner) with the linearised res_xhigh_po stand-in.  Used only
    for a kit-model run that landed on a non-physical solution (README 'Operating point'); a stand-in run
    that sticks too stays stuck (a state of the circuit, not of the resistor expression)."""
    import dataclasses
    j = dataclasses.replace(job, tag=job.tag + "_standin", linear_r=True)
    return b.run_jobs([j], times=times)[0]


def gain(corners, amp=None, clk="normal", tag="gain", times=None) -> list[dict]:
    jobs = gain_jobs(corners, tag, amp, clk)
    wds = b.run_jobs(jobs, times=times)
    res = []
    for (corner, temp, vdd), wd, job in zip(corners, wds, jobs):
        r = b.gain_figures(b.read(wd / "g.dat", TSTOP))
        if _nonphysical(r) and not (job.linear_r if job.linear_r is not None else b.LINEAR_R):
            bad = {k: r[k] for k in ("gain", "vo_cm", "idd_uA")}
            wd = _standin_rerun(job, times)
            r = b.gain_figures(b.read(wd / "g.dat", TSTOP))
            r.update(fallback=KIT_FALLBACK, kit_run=bad)
        r.update(corner=corner, temp=temp, vdd=vdd, tag=wd.name)
        res.append(r)
    return res


def mc(seeds, src="r1k", corner="tt", amp=None, clk="normal", tag="mc", times=None, f_cm=b.F_SIG,
       per_job=None) -> list[dict]:
    """Monte Carlo (per-instance mismatch in every device, *_mm model sections): per seed one
    chopped transient with zero differential input and a common-mode sine (CM_AMP at f_cm); the
    window mean gives the input offset, the lock-in at f_cm the CMRR.  Seeds are split over
    MAX_WORKERS processes (setseed N; reset; tran in each process)."""
    per_job = per_job or max(1, int(np.ceil(len(seeds) / b.MAX_WORKERS)))
    groups = [seeds[i:i + per_job] for i in range(0, len(seeds), per_job)]
    tstop = b.T_SETTLE + 1 / f_cm
    jobs = [b.Job(tag=f"{tag}_{src}_{corner}_{g[0]}", corner=corner, mm=True, src=src, amp=amp, clk=clk,
                  params={"CMSRC": f"sin(0 {CM_AMP:g} {f_cm:g})"},
                  run=b.tran(tstop, "mc.dat", b.VEC, seeds=g), expect=tuple(f"mc_{s}.dat" for s in g),
                  timeout=(120 + 60 * len(g) * (tstop / TSTOP)) * b.slow_factor() * (3 if src == "element" else 1))
            for g in groups]
    wds = b.run_jobs(jobs, times=times)
    res = []
    for g, wd, job in zip(groups, wds, jobs):
        for s in g:
            r = b.cm_figures(b.read(wd / f"mc_{s}.dat", tstop), CM_AMP, b.T_SETTLE, tstop, f_cm)
            if r["stuck"] and not (job.linear_r if job.linear_r is not None else b.LINEAR_R):
                import dataclasses
                bad = {k: r[k] for k in ("vo_cm", "idd_uA")}
                one = dataclasses.replace(job, tag=f"{job.tag}_s{s}", run=b.tran(tstop, "mc.dat", b.VEC, seeds=[s]),
                                          expect=(f"mc_{s}.dat",))
                wd1 = _standin_rerun(one, times)
                r = b.cm_figures(b.read(wd1 / f"mc_{s}.dat", tstop), CM_AMP, b.T_SETTLE, tstop, f_cm)
                r.update(fallback=KIT_FALLBACK, kit_run=bad)
            r.update(seed=s, src=src, corner=corner)
            res.append(r)
    return res


def psrr(seeds, corner="tt", temp=27.0, vdd=3.3, amp=None, times=None, tag="psrr", per_job=None) -> list[dict]:
    """Supply rejection with mismatch (a matched differential path rejects the supply exactly, so
    the nominal netlist would print an infinite figure): per seed one chopped transient with
    RIPPLE at 1 kHz on the AVDD source and RIPPLE at 2 kHz of ground bounce in the AVSS return,
    both through the package model (2 nH + 0.1 Ohm per pin).  The 1 ms window holds whole periods
    of both, so the two lock-ins separate them.  Input-referred with the nominal gain."""
    per_job = per_job or max(1, int(np.ceil(len(seeds) / b.MAX_WORKERS)))
    groups = [seeds[i:i + per_job] for i in range(0, len(seeds), per_job)]
    jobs = [b.Job(tag=f"{tag}_{corner}_{temp:g}_{g[0]}", corner=corner, temp=temp, vdd=vdd, amp=amp, mm=True,
                  params={"VDDRIP": f"sin(0 {RIPPLE:g} {b.F_SIG:g})",
                          "VSSSRC": f"sin(0 {RIPPLE:g} {2 * b.F_SIG:g})"},
                  run=b.tran(TSTOP, "p.dat", b.VEC, seeds=g), expect=tuple(f"p_{s}.dat" for s in g),
                  timeout=(120 + 60 * len(g)) * b.slow_factor())
            for g in groups]
    wds = b.run_jobs(jobs, times=times)
    res = []
    for g, wd, job in zip(groups, wds, jobs):
        for s in g:
            d = b.read(wd / f"p_{s}.dat", TSTOP)
            t = d["t"]
            r = {"seed": s, "corner": corner, "temp": temp}
            chk = {"vo_cm": b.wmean(t, d["voc"], b.T_SETTLE, TSTOP) / 2, "idd_uA": -1e6 * b.wmean(t, d["idd"], b.T_SETTLE, TSTOP)}
            if _nonphysical(chk) and not (job.linear_r if job.linear_r is not None else b.LINEAR_R):
                import dataclasses
                one = dataclasses.replace(job, tag=f"{job.tag}_s{s}", run=b.tran(TSTOP, "p.dat", b.VEC, seeds=[s]),
                                          expect=(f"p_{s}.dat",))
                d = b.read(_standin_rerun(one, times) / f"p_{s}.dat", TSTOP)
                t = d["t"]
                r.update(fallback=KIT_FALLBACK, kit_run=chk)
            for name, f in (("avdd", b.F_SIG), ("avss", 2 * b.F_SIG)):
                a = abs(b.lockin(t, d["vod"], f, b.T_SETTLE, TSTOP)) / b.GAIN_NOM
                r[f"psrr_{name}_dB"] = float(-20 * np.log10(max(a / RIPPLE, 1e-15)))
                r[f"in_ref_{name}_uV"] = a * 1e6
            res.append(r)
    return res


def startup(cases=((10e-6, 0.0), (10e-6, "after"), (1e-3, 0.0), (1e-3, "after")), times=None,
            tag="startup") -> list[dict]:
    """AVDD ramps 0 -> 3.3 V (package model in series); IREF and the input common mode (derived
    from the same supply on a chip) ramp with it.  Clocks run from t = 0 ("before") or start 0.2 ms
    after the ramp ends ("after": held in phase 1 until then).  Zero differential input.
    Settled: the output within 1 mV (10 uV input-referred) of its final window mean, judged against
    the time the supply ramp ends (or the clocks start, whichever is later)."""
    jobs, meta = [], []
    for tramp, clk in cases:
        td = (tramp + 0.2e-3) if clk == "after" else 0.0
        t_end = max(tramp, td) + 0.6e-3
        vec = b.VEC + " v(xa.vbp) v(outp) v(outn)"
        jobs.append(b.Job(tag=f"{tag}_{tramp * 1e6:g}us_{'after' if td else 'before'}", clk_td=td,
                          params={"VDDSRC": f"pwl(0 0 {tramp:g} {{vdd}})",
                                  "IREFSRC": f"pwl(0 0 {tramp:g} 5u)",
                                  "VCMSRC": f"pwl(0 0 {tramp:g} {b.VCM:g})"},
                          run=b.tran(t_end, "s.dat", vec, maxstep=200e-9), expect=("s.dat",)))
        meta.append((tramp, td, t_end))
    wds = b.run_jobs(jobs, times=times)
    res = []
    for (tramp, td, t_end), wd in zip(meta, wds):
        d = spice.read_table(wd / "s.dat")
        if d[-1, 0] < t_end * (1 - 1e-6):
            raise spice.SimulationError(f"{wd / 's.dat'}: start-up transient stopped at {d[-1, 0]:.3g} s")
        n = 2 * len(b.COLS)          # wrdata: (t, value) per vector; VEC first, then the three extra
        t, vod, vbp, vop, von = d[:, 0], d[:, 1], d[:, n + 1], d[:, n + 3], d[:, n + 5]
        t_ref = max(tramp, td)
        # final values: mean over the last 0.2 ms (two chopping periods)
        fin_bp = b.wmean(t, vbp, t_end - 0.2e-3, t_end)
        fin = b.wmean(t, vod, t_end - 0.2e-3, t_end)
        # the chopping ripple is part of the steady state: judge chopping-period averages of each
        # output (single-ended: a stuck common mode shows there, not in the difference)
        tt = np.arange(0.0, t_end - b.T_CHOP, b.T_CHOP / 20)
        t_set = 0.0
        for v in (vop, von, vod):
            f_v = b.wmean(t, v, t_end - 0.2e-3, t_end)
            avg = np.array([b.wmean(t, v, x, x + b.T_CHOP) for x in tt])
            bad = np.nonzero(np.abs(avg - f_v) > 1e-3)[0]
            if len(bad):
                last = tt[bad[-1]] + b.T_CHOP
                t_set = max(t_set, float("inf") if bad[-1] >= len(tt) - 1 else max(0.0, last - t_ref))
        res.append({"tramp_us": tramp * 1e6, "clocks": "after" if td else "before", "t_ref_us": t_ref * 1e6,
                    "t_settle_us": t_set * 1e6,
                    "t_bias_us": b.settle_time(t, vbp, fin_bp, 1e-3, t_ref) * 1e6,
                    "vod_final_mV": fin * 1e3, "vbp_final": fin_bp, "tag": wd.name,
                    "vop_final": b.wmean(t, vop, t_end - 0.2e-3, t_end),
                    "t": t, "vod": vod, "vbp": vbp, "vop": vop, "von": von})
    return res


def res_compare(seeds=(1, 2, 3), times=None, tag="rcmp", lin_amp=None) -> dict:
    """The constant-value res_xhigh_po stand-in against the kit's expression model at tt 27 C 3.3 V:
    the gain run and Monte Carlo offset runs (seeds) with each.  `lin_amp`: another netlist for the
    stand-in side (a planted fault: what the stand-in benches simulate is not the kit's circuit)."""
    out = {}
    for name, lin in (("stand-in", True), ("kit", False)):
        js = gain_jobs([("tt", 27.0, 3.3)], tag=f"{tag}_{name}_gain")
        js += [b.Job(tag=f"{tag}_{name}_mc{s}", mm=True, params={"CMSRC": f"sin(0 {CM_AMP:g} {b.F_SIG:g})"},
                     run=b.tran(TSTOP, "mc.dat", b.VEC, seeds=[s]), expect=(f"mc_{s}.dat",)) for s in seeds]
        for j in js:
            j.linear_r = lin
            if lin and lin_amp is not None:
                j.amp = lin_amp
        wds = b.run_jobs(js, times=times)
        out[name] = {"gain": b.gain_figures(b.read(wds[0] / "g.dat", TSTOP))["gain"],
                     "offset_uV": [b.cm_figures(b.read(wd / f"mc_{s}.dat", TSTOP), CM_AMP)["offset_uV"]
                                   for s, wd in zip(seeds, wds[1:])]}
    out["seeds"] = list(seeds)
    out["dgain_rel"] = out["stand-in"]["gain"] / out["kit"]["gain"] - 1
    out["doffset_uV"] = max((abs(a - k) for a, k in zip(out["stand-in"]["offset_uV"], out["kit"]["offset_uV"])), default=0.0)
    return out


# ----------------------------------------------------------------------------- noise
K_T4 = 4 * 1.380649e-23 * 300.15


def noise_static(src="r1k", corner="tt", temp=27.0, amp=None, times=None, tag="noise") -> dict:
    """.noise with the switches held in phase 1, twice: with the linearised res_xhigh_po (thermal
    noise on) and with the kit's expression resistor (ngspice gives it no noise), so the
    difference is the on-chip resistors' share.  Returns f and input-referred PSDs (V^2/Hz)."""
    jobs = [b.Job(tag=f"{tag}_{src}_{corner}_{'lin' if lin else 'kit'}", deck="noise.spice", src=src,
                  corner=corner, temp=temp, amp=amp, linear_r=lin, run="", expect=("noise.dat", "ac.dat"),
                  timeout=300)
            for lin in (True, False)]
    wds = b.run_jobs(jobs, times=times)
    out = {}
    for lin, wd in zip((True, False), wds):
        d = spice.read_table(wd / "noise.dat")
        a = spice.read_table(wd / "ac.dat")
        out["f"] = d[:, 0]
        out["s_lin" if lin else "s_kit"] = d[:, 1] ** 2
        if lin:
            out["f_ac"], out["g_ac"] = a[:, 0], a[:, 1]
    return out


def fet_fit(ns: dict, r_src=1e3, temp=27.0) -> dict:
    """Amplifier-device part of the static PSD (kit-resistor run minus the 1 kOhm source's 4kTR) as
    white + 1/f: floor = minimum over 2-100 kHz, corner = lowest f where the PSD falls to 2 x floor."""
    f, s = ns["f"], ns["s_kit"] - 4 * 1.380649e-23 * (temp + 273.15) * r_src
    m = (f >= 2e3) & (f <= 100e3)
    floor = float(np.min(s[m]))
    above = np.nonzero(s > 2 * floor)[0]
    fc = float(f[above[-1]]) if len(above) else 0.0
    # 1/f coefficient from the 10-100 Hz decade: S - floor = k/f
    m1 = (f >= 10) & (f <= 100)
    k = float(np.median((s[m1] - floor) * f[m1]))
    return {"floor": floor, "fc": fc, "k1f": k}


def _noisy_netlist(src_nl: Path, dst: Path, na: float, nt: float, namp: float) -> Path:
    """The amplifier netlist with a trnoise source in series with the + gate (M2) of each op-amp,
    i.e. after the input chopper (a transient has no device noise of its own)."""
    text = src_nl.read_text()
    out = []
    for line in text.splitlines():
        for p in ("A", "B"):
            if line.startswith(f"X{p}_M2 "):
                tok = line.split()
                if tok[2] != f"{p}_g2":
                    raise spice.SimulationError(f"{src_nl}: X{p}_M2 gate is {tok[2]}, expected {p}_g2")
                tok[2] = f"{p}_g2n"
                line = " ".join(tok)
        if line.lower().startswith(".ends"):
            for p in ("A", "B"):
                out.append(f"VN{p} {p}_g2n {p}_g2 dc 0 trnoise({na:.4g} {nt:g} 1 {namp:.4g})")
        out.append(line)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(out) + "\n")
    return dst


def noise_tran(fit: dict, tstop=20e-3, nt=1e-6, chopped=True, seed=5, times=None, tag="trnoise") -> dict:
    """One transient noise run; see noise_tran_pair."""
    return noise_tran_pair(fit, tstop, nt, seed, times, tag, which=(chopped,))[0]


def noise_tran_pair(fit: dict, tstop=20e-3, nt=1e-6, seed=5, times=None, tag="trnoise",
                    which=(True, False), seg=10e-3, reps: int = 1) -> list[dict]:
    """Chopped and static transients (run in parallel) with trnoise sources sized from the static
    fit, one per op-amp carrying half the amplifier's PSD.  White: NA sqrt(2 NT) = density; 1/f:
    0.58 NAMP/sqrt(f) (kit-notes).  Zero input; output PSD by Welch (10 ms Hann segments, 50 %
    overlap: 100 Hz bins), divided by the nominal gain squared.
    reps: independent records per kind (run in parallel), their Welch PSDs averaged: `reps` records of
    `tstop` give the statistics of one record reps times as long, in a fraction of the wall time.
    trnoise is NOT reproducible in this ngspice: two runs of the same deck give different noise
    records from the first time step (setseed, `.option seed`, rndseed in .spiceinit and one OpenMP
    thread tried; README 'Noise with the clock block'), so `seed` labels a run, it does not fix it."""
    from scipy.signal import welch
    per = fit["floor"] / 2
    na = np.sqrt(per) / np.sqrt(2 * nt)
    namp = np.sqrt(max(fit["k1f"], 0.0) / 2) / 0.58
    jobs, kinds = [], []
    for chopped in which:
        for k in range(reps):
            name = f"{tag}_{'chop' if chopped else 'static'}" + (f"_r{k + 1}" if reps > 1 else "")
            amp = _noisy_netlist(b.amp_netlist(), b.WORK / name / "chopper_ia_noisy.spice", na, nt, namp)
            j = b.Job(tag=name, amp=amp, run=f"setseed {seed + k}\n" + b.tran(tstop, "n.dat", b.VEC, maxstep=nt),
                      expect=("n.dat",), timeout=max(1800, 1800 * tstop / 20e-3 * (b.slow_factor() if chopped else 1)))
            if not chopped:
                j.params["CLOCKS"] = STATIC_CLOCKS
            jobs.append(j)
            kinds.append(chopped)
    wds = b.run_jobs(jobs, times=times)
    out = []
    for chopped in which:
        ps, rip = [], []
        for wd in [w for w, k in zip(wds, kinds) if k == chopped]:
            d = b.read(wd / "n.dat", tstop)
            t0 = b.T_SETTLE
            tu = np.arange(t0, tstop, nt)
            v = np.interp(tu, d["t"], d["vod"])
            f, p = welch(v - v.mean(), fs=1 / nt, nperseg=int(round(seg / nt)), window="hann")
            ps.append(p / b.GAIN_NOM ** 2)
            rip.append(1e3 * abs(b.lockin(d["t"], d["vod"], b.F_CHOP, t0, t0 + 1e-2)))
        s_in = np.mean(ps, axis=0)
        band = (f >= 100) & (f <= 1000)
        out.append({"f": f, "s_in": s_in, "band_nV": float(np.sqrt(np.mean(s_in[band])) * 1e9),
                    "band_each_nV": [float(np.sqrt(np.mean(q[band])) * 1e9) for q in ps],
                    "ripple_mV": float(max(rip)), "reps": reps, "record_s": reps * (tstop - b.T_SETTLE),
                    "na": na, "namp": namp, "nt": nt, "tstop": tstop, "seed": seed, "clocks": b.CLOCK_SOURCE
                    if chopped else "held (static)"})
    return out


STATIC_CLOCKS = "\n".join(["VP1 PH1 0 {vdd}", "VP1B PH1B 0 0", "VP2 PH2 0 0", "VP2B PH2B 0 {vdd}",
                           "VD1 PHD1 0 {vdd}", "VD1B PHD1B 0 0", "VD2 PHD2 0 0", "VD2B PHD2B 0 {vdd}",
                           "VDDD vddd_none 0 dc 0"])


def skew_ids(times=None) -> dict:
    """Id of an nfet and a pfet (10/1, |Vgs| = |Vds| = 1.65 V) at each FET corner, relative to tt:
    names the skew corners by measurement, not by label (kit-notes)."""
    corners = ("tt", "ss", "ff", "sf", "fs")
    jobs = [b.Job(tag=f"skew_{k}", deck="skew.spice", corner=k, run="", expect=("skew.dat",), timeout=120)
            for k in corners]
    wds = b.run_jobs(jobs, times=times)
    ids = {k: spice.read_table(wd / "skew.dat")[0] for k, wd in zip(corners, wds)}
    return {k: {"n": float(v[1] / ids["tt"][1]), "p": float(v[3] / ids["tt"][3])} for k, v in ids.items()}
