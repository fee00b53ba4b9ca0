"""The amplifier with the real clock path: the sign-off runs with the clock block (blocks/clocks,
chop_clk: XSPICE divider + drawn 1.8 -> 3.3 V level shifters and non-overlap, DVDD 1.8 V, AVDD the
amplifier's) driving every switch, and the kit's res_xhigh_po model.

    python -m blocks.amplifier.clockset [--seeds 4] [--out DIR]   # default: blocks/amplifier/clockset.md

A chopped 1.2 ms run with the clock block takes 15-40x the time of one with voltage-source clocks
(the 1.28 MHz master clock's edges set the time steps), so this set is small and stated: gain at
tt 27 C 3.3 V, ss -40 C 3.0 V, ff 85 C 3.6 V; offset/CMRR Monte Carlo seeds 1..N (tt 27 C); one
start-up run (AVDD 10 us ramp, clock block released at 0.6 us); one chopped noise transient
(4.2 ms, trnoise sized from the static .noise, 2 ms Welch segments) next to the same transient
with voltage-source clocks.  The full statistics (45 corner runs, 30 seeds) are the long-form
datasheet's (voltage-source clocks).  Exits non-zero when a judged row fails.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from cpelab import datasheet as ds
from cpelab import spec, spice

from . import benches as b
from . import characterise as c

HERE = Path(__file__).resolve().parent
CORNERS = [("tt", 27.0, 3.3), ("ss", -40.0, 3.0), ("ff", 85.0, 3.6)]


def collect(seeds, log=print) -> dict:
    saved = (b.CLOCK_SOURCE, b.LINEAR_R)
    b.LINEAR_R = False
    times: dict = {}
    t0 = time.monotonic()
    r: dict = {"times": times, "seeds": list(seeds)}
    try:
        b.CLOCK_SOURCE = "ideal"
        log("static .noise (no clocks) for the trnoise sizes; ideal-clock noise transient for comparison")
        r["ns"] = c.noise_static(times=times, tag="cs_noise")
        r["fit"] = c.fet_fit(r["ns"])
        r["tr_ideal"] = c.noise_tran_pair(r["fit"], tstop=4.2e-3, nt=2e-6, times=times, tag="cs_trn_ideal",
                                          which=(True,), seg=2e-3)[0]
        b.CLOCK_SOURCE = "block"
        log("clock block: noise transient (1 simulator) beside gain, Monte Carlo, start-up (2 simulators)")
        from concurrent.futures import ThreadPoolExecutor
        saved_w = b.MAX_WORKERS
        b.MAX_WORKERS = 2          # + the one noise transient = 3 simulators at once
        try:
            with ThreadPoolExecutor(2) as pool:
                fn = pool.submit(c.noise_tran_pair, r["fit"], 4.2e-3, 2e-6, 5, times, "cs_trn_block", (True,), 2e-3)

                def rest():
                    return (c.gain(CORNERS, times=times, tag="cs_gain"),
                            c.mc(list(seeds), times=times, tag="cs_mc", per_job=1),
                            c.startup(cases=((10e-6, 0.0),), times=times, tag="cs_startup"))
                fr = pool.submit(rest)
                r["gain"], r["mc"], r["startup"] = fr.result()
                r["tr_block"] = fn.result()[0]
        finally:
            b.MAX_WORKERS = saved_w
    finally:
        b.CLOCK_SOURCE, b.LINEAR_R = saved
    r["wall_s"] = time.monotonic() - t0
    return r


def verdicts(r: dict) -> list[dict]:
    rows = spec.load()
    g = r["gain"]
    off = b.mc_stat([x["offset_uV"] for x in r["mc"]])
    sup = [x["idd_uA"] + x["idvdd_uA"] for x in g]
    st = r["startup"][0]["t_settle_us"]
    n = len(r["mc"])
    return [
        ds.verdict(rows, "amp_gain", [x["gain"] for x in g], g[0]["gain"], [x["gain"] for x in g],
                   "clock block; tt 27 C 3.3 V, ss -40 C 3.0 V, ff 85 C 3.6 V"),
        ds.verdict(rows, "amp_offset", [off["mean_abs_3s"]], off["mean_abs_3s"], [off["mean_abs_3s"]],
                   f"clock block; |mean| + 3 sigma over {n} seeds only (the row asks 30: see the long form)"),
        ds.verdict(rows, "amp_cmrr", [x["cmrr_dB"] for x in r["mc"]], None, [min(x["cmrr_dB"] for x in r["mc"])],
                   f"clock block; worst of {n} seeds"),
        ds.verdict(rows, "amp_supply", sup, sup[0], [max(sup)],
                   "clock block in the bench: I(AVDD) (amplifier + level shifters) + I(DVDD) (XSPICE divider: 0); "
                   "the 3 gain corners"),
        ds.verdict(rows, "amp_settling", [st], st, [st], "clock block; AVDD 10 us ramp, released at 0.6 us"),
    ]


def write(r: dict, v: list[dict], out: Path) -> Path:
    L = ["## Runs", "", "| run | corner | T (C) | VDD (V) | figure |", "|---|---|---|---|---|"]
    for x in r["gain"]:
        L.append(f"| gain | {x['corner']} | {x['temp']:g} | {x['vdd']:g} | gain {x['gain']:.4f}, offset "
                 f"{x['offset_uV']:.2f} uV, I(AVDD) {x['idd_uA']:.2f} uA, I(DVDD) {x['idvdd_uA'] * 1e3:.2f} nA |")
    for x in r["mc"]:
        L.append(f"| Monte Carlo seed {x['seed']} | tt | 27 | 3.3 | offset {x['offset_uV']:.2f} uV, CMRR "
                 f"{x['cmrr_dB']:.1f} dB, ripple {x['ripple_mV']:.1f} mV |")
    s = r["startup"][0]
    L.append(f"| start-up | tt | 27 | 0 -> 3.3 in 10 us | outputs settled {s['t_settle_us']:.0f} us, VBP "
             f"{s['t_bias_us']:.0f} us after the ramp; final OUTP {s['vop_final']:.3f} V |")
    ti, tb = r["tr_ideal"], r["tr_block"]
    L.append(f"| noise transient | tt | 27 | 3.3 | chopped, 4.2 ms, trnoise seed 5: 100 Hz-1 kHz "
             f"{tb['band_nV']:.1f} nV/rtHz with the clock block, {ti['band_nV']:.1f} with voltage-source "
             f"clocks (amplifier devices only; 2 ms Hann segments, 500 Hz bins) |")
    L += ["", "Monte Carlo samples with the clock block are not the same draws as with voltage-source clocks "
          "of the same seed: the clock block's own devices draw mismatch too and shift every later draw.", ""]
    intro = ["Generated by `python -m blocks.amplifier.clockset`.  The chopping clocks come from the clock "
             "block (blocks/clocks: chop_clk, XSPICE divider, drawn level shifters and non-overlap; MCLK "
             "1.28 MHz, DVDD 1.8 V through 2 nH + 0.1 Ohm, its AVDD the amplifier's pin); resistors: the "
             "kit's res_xhigh_po model.  Package model, source (1 kOhm), load (5 pF per output) as in "
             "datasheet.md.", ""]
    return ds.write(out, "chopper_ia with the real clock path", intro, v, "Rows judged with the clock block", [L])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--seeds", type=int, default=4)
    ap.add_argument("--reuse", action="store_true", help="keep finished runs whose deck is unchanged")
    ap.add_argument("--out", type=Path, default=HERE / "clockset.md")
    a = ap.parse_args(argv)
    b.REUSE = a.reuse
    r = collect(range(1, a.seeds + 1))
    v = verdicts(r)
    write(r, v, a.out)
    ds.runtime_log(spice.BUILD / "amplifier/runtime.log", "amplifier", "clockset", r["times"])
    ds.print_verdicts(v)
    print(f"{a.out}; wall {r['wall_s']:.0f} s")
    return 1 if ds.failed(v) else 0


if __name__ == "__main__":
    sys.exit(main())
