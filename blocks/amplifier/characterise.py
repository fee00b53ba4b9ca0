"""Benches 1-7 of issue 10 for the chopper instrumentation amplifier, as functions.

Each function builds its jobs (benches.Job on tb/chopped.spice or tb/noise.spice), runs them in
parallel (at most benches.MAX_WORKERS simulators) and returns measured figures plus the wall time
of every run.  Transient lengths (README, "Bench lengths"): every chopped window starts at 0.2 ms
(40 closed-loop time constants of ~5 us after the operating point) and lasts 1 ms = one period of the
1 kHz test signal = ten chopping periods, so the lock-in at 1 kHz rejects the chopping ripple and
the window mean of the output is the offset.
"""
from __future__ import annotations

import numpy as np

from cpelab import spice

from . import benches as b

TSTOP = b.T_SETTLE + 1e-3
DM_AMP = 5e-3            # differential test amplitude (peak, EMF): output 0.5 V peak
CM_AMP = 0.1             # common-mode test amplitude (peak)
RIPPLE = 10e-3           # supply ripple / ground bounce amplitude (peak) at the source side
SEEDS_CI = list(range(1, 9))
SEEDS_LONG = list(range(1, 31))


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


def gain(corners, amp=None, clk="normal", tag="gain", times=None) -> list[dict]:
    jobs = gain_jobs(corners, tag, amp, clk)
    wds = b.run_jobs(jobs, times=times)
    res = []
    for (corner, temp, vdd), wd in zip(corners, wds):
        r = b.gain_figures(b.read(wd / "g.dat", TSTOP))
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
                  timeout=120 + 60 * len(g) * (tstop / TSTOP))
            for g in groups]
    wds = b.run_jobs(jobs, times=times)
    res = []
    for g, wd in zip(groups, wds):
        for s in g:
            r = b.cm_figures(b.read(wd / f"mc_{s}.dat", tstop), CM_AMP, b.T_SETTLE, tstop, f_cm)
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
                  params={"VDDSRC": f"dc {{vdd}} sin({{vdd}} {RIPPLE:g} {b.F_SIG:g})",
                          "VSSSRC": f"sin(0 {RIPPLE:g} {2 * b.F_SIG:g})"},
                  run=b.tran(TSTOP, "p.dat", b.VEC, seeds=g), expect=tuple(f"p_{s}.dat" for s in g),
                  timeout=120 + 60 * len(g))
            for g in groups]
    wds = b.run_jobs(jobs, times=times)
    res = []
    for g, wd in zip(groups, wds):
        for s in g:
            d = b.read(wd / f"p_{s}.dat", TSTOP)
            t = d["t"]
            r = {"seed": s, "corner": corner, "temp": temp}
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
                                  "CMSRC": f"pwl(0 {-b.VCM:g} {tramp:g} 0)"},
                          run=b.tran(t_end, "s.dat", vec, maxstep=200e-9), expect=("s.dat",)))
        meta.append((tramp, td, t_end))
    wds = b.run_jobs(jobs, times=times)
    res = []
    for (tramp, td, t_end), wd in zip(meta, wds):
        d = spice.read_table(wd / "s.dat")
        if d[-1, 0] < t_end * (1 - 1e-6):
            raise spice.SimulationError(f"{wd / 's.dat'}: start-up transient stopped at {d[-1, 0]:.3g} s")
        t, vod, vbp, vop, von = d[:, 0], d[:, 1], d[:, 15], d[:, 17], d[:, 19]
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
