"""Bench (2): series-bias tuning.  DC 0..0.7 V on IN (8 steps; RET at 0 V, so every gate sees it
through its ladder resistor), AC voltage drive, Z = V/I (reference/element/tb/ztune.spice, bulk 0 V).
Measures Ca(V), the ratio Ca(0.7)/Ca(0) and the worst in-band phase at each step.
    python -m cpelab.bench_series [--corner tt] [--temp 27]
"""
from __future__ import annotations

import argparse

import numpy as np

from .bench import Job, ca_mean, read_z, run_jobs, worst_phase

VSER = tuple(round(v, 3) for v in np.linspace(0.0, 0.7, 8))


def jobs(corner="tt", temp=27, element=None, tag="", volts=VSER) -> list[Job]:
    return [Job("ztune.spice", f"{tag}ser_{corner}_{temp}_{v:g}", {"TEMP": temp, "VSER": v, "VBULK": 0},
                corner=corner, element=element, expect=("z.dat", "dc.dat")) for v in volts]


def measure(wds, volts=VSER) -> dict:
    zs = [read_z(w) for w in wds]
    ca = np.array([ca_mean(f, z) for f, z in zs])
    ph = np.array([worst_phase(f, z) for f, z in zs])
    return {"v": np.array(volts), "ca": ca, "worst_phase": ph, "ratio": float(ca[-1] / ca[0]), "z": zs}


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=27)
    a = ap.parse_args(argv)
    m = measure(run_jobs(jobs(a.corner, a.temp)))
    for v, c, p in zip(m["v"], m["ca"], m["worst_phase"]):
        print(f"V_series = {v:.2f} V: Ca = {c:.3f} nF/s^0.5, worst in-band phase {p:.2f} deg")
    print(f"ratio Ca(0.7)/Ca(0) = {m['ratio']:.3f}")


if __name__ == "__main__":
    main()
