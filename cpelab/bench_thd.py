"""Bench (6): distortion of the element current at 10 kHz (reference/element/tb/thd.spice).

Sine voltage drive of 50/100/200 mV amplitude on top of 0 and 0.7 V series bias; THD of the
current from the harmonics 2..9 of the last 5 periods (uniform resampling by `linearize`,
integer number of periods, so no window is needed).
    python -m cpelab.bench_thd
"""
from __future__ import annotations

import argparse

import numpy as np

from . import spice
from .bench import Job, run_jobs

AMPS = (0.05, 0.1, 0.2)
BIAS = (0.0, 0.7)
F0 = 10e3


def jobs(corner="tt", temp=27, element=None, tag="", amps=AMPS, bias=BIAS) -> list[Job]:
    return [Job("thd.spice", f"{tag}thd_{corner}_{temp}_{v:g}_{a:g}", {"TEMP": temp, "VSER": v, "VAMP": a},
                corner=corner, element=element, expect=("i.dat",), timeout=300)
            for v in bias for a in amps]


def thd_of(wd, f0=F0, periods=5, nharm=9) -> float:
    d = spice.read_table(wd / "i.dat")
    t, i = d[:, 0], d[:, 1]
    t_end = t[-1]
    m = t >= t_end - periods / f0 - 1e-12
    tt, ii = t[m][:-1], i[m][:-1]
    dt = np.median(np.diff(tt))
    n = len(ii)
    spec_ = np.abs(np.fft.rfft(ii - ii.mean())) / n
    k0 = int(round(f0 * n * dt))
    fund = spec_[k0]
    harm = np.sqrt(sum(spec_[k0 * h] ** 2 for h in range(2, nharm + 1) if k0 * h < len(spec_)))
    return float(100 * harm / fund)


def measure(wds, amps=AMPS, bias=BIAS) -> dict:
    it = iter(wds)
    return {(v, a): thd_of(next(it)) for v in bias for a in amps}


def main(argv=None):
    argparse.ArgumentParser().parse_args(argv)
    for (v, a), thd in measure(run_jobs(jobs())).items():
        print(f"bias {v:.1f} V, {1e3 * a:.0f} mV: THD of the current = {thd:.3f} %")


if __name__ == "__main__":
    main()
