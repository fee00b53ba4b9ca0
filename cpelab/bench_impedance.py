"""Bench (1): element impedance by AC current drive, 100 Hz-10 MHz (reference/element/tb/zac.spice).

Measures |Z|, phase, Ca(f) = 1/(|Z| w^0.5), the geometric-mean Ca over 1-100 kHz, the worst in-band
phase and the contiguous band around 10 kHz where the phase stays inside the elem_phase limits.
    python -m cpelab.bench_impedance [--corner tt] [--temp 27]
"""
from __future__ import annotations

import argparse

import numpy as np

from . import spec
from .bench import Job, ca_mean, ca_of, phase_band, phase_deg, read_z, run_jobs, worst_phase


def jobs(corner="tt", temp=27, element=None, tag="", decoupled=True) -> list[Job]:
    """decoupled=False: no bulk decoupling capacitor (VB AC-grounded only through the 10 kOhm)."""
    return [Job("zac.spice", f"{tag}zac_{corner}_{temp}{'' if decoupled else '_nodec'}",
                {"TEMP": temp, "CDEC": "1u" if decoupled else "1e-18"}, corner=corner, element=element)]


def measure(wd) -> dict:
    f, z = read_z(wd)
    row = spec.load()["elem_phase"]
    lo, hi = phase_band(f, z, row.lo, row.hi)
    return {"f": f, "z": z, "mag": np.abs(z), "phase": phase_deg(z), "ca_f": ca_of(f, z) * 1e9,
            "ca": ca_mean(f, z), "worst_phase": worst_phase(f, z), "band_lo": lo, "band_hi": hi}


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=27)
    ap.add_argument("--no-decoupling", action="store_true", help="VB through 10 kOhm only, no Cdec")
    a = ap.parse_args(argv)
    m = measure(run_jobs(jobs(a.corner, a.temp, decoupled=not a.no_decoupling))[0])
    print(f"Ca (1-100 kHz geometric mean) = {m['ca']:.3f} nF/s^0.5; worst in-band phase = "
          f"{m['worst_phase']:.2f} deg; phase within limits from {m['band_lo']:.0f} Hz to {m['band_hi']:.0f} Hz")


if __name__ == "__main__":
    main()
