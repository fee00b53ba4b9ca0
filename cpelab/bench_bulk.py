"""Bench (3): bulk tuning.  0..0.9 V on the VB pin from a 50 Ohm source (the current limiter is in the block)
(no capacitor on VB, 1 pF at IN), series bias 0 V (reference/element/tb/ztune.spice).  Measures Ca(V), the ratio
Ca(0.9)/Ca(0), the DC bulk current and the p-well voltage.
    python -m cpelab.bench_bulk [--corner tt] [--temp 27]
"""
from __future__ import annotations

import argparse

import numpy as np

from . import spice
from .bench import Job, ca_mean, read_z, run_jobs, worst_phase

VBULK = tuple(round(v, 3) for v in np.linspace(0.0, 0.9, 10))


def jobs(corner="tt", temp=27, element=None, tag="", volts=VBULK) -> list[Job]:
    return [Job("ztune.spice", f"{tag}bulk_{corner}_{temp}_{v:g}", {"TEMP": temp, "VSER": 0, "VBULK": v},
                corner=corner, element=element, expect=("z.dat", "dc.dat")) for v in volts]


def read_dc(wd) -> tuple[float, float]:
    """(bulk current into VB in A, p-well voltage in V)."""
    d = spice.read_table(wd / "dc.dat").ravel()
    return float(d[1]), float(d[3])


def measure(wds, volts=VBULK) -> dict:
    zs = [read_z(w) for w in wds]
    ca = np.array([ca_mean(f, z) for f, z in zs])
    dc = np.array([read_dc(w) for w in wds])
    return {"v": np.array(volts), "ca": ca, "worst_phase": np.array([worst_phase(f, z) for f, z in zs]),
            "ratio": float(ca[-1] / ca[0]), "i_ua": dc[:, 0] * 1e6, "vpw": dc[:, 1]}


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=27)
    a = ap.parse_args(argv)
    m = measure(run_jobs(jobs(a.corner, a.temp)))
    for v, c, i, p in zip(m["v"], m["ca"], m["i_ua"], m["vpw"]):
        print(f"V_bulk = {v:.2f} V: Ca = {c:.3f} nF/s^0.5, I_bulk = {i:.2f} uA, p-well at {p:.3f} V")
    print(f"ratio Ca(0.9)/Ca(0) = {m['ratio']:.3f}")


if __name__ == "__main__":
    main()
