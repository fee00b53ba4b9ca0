"""Bench (1): element impedance by AC current drive, 100 Hz-10 MHz (reference/element/tb/zac.spice).

Measures |Z|, phase, Ca(f) = 1/(|Z| w^0.5), the geometric-mean Ca over 1-100 kHz, the worst in-band
phase and the contiguous band around 10 kHz where the phase stays inside the elem_phase limits.
    python -m cpelab.bench_impedance [--corner tt] [--temp 27]
"""
from __future__ import annotations

import argparse

import numpy as np

from . import spec
from .bench import DECOUPLED, PAD, Job, ca_mean, ca_of, phase_band, phase_deg, read_z, run_jobs, worst_phase


def jobs(corner="tt", temp=27, element=None, tag="", decoupled=False, pad=False) -> list[Job]:
    """Row conditions by default (VB from 50 Ohm, no capacitor on VB, 1 pF at IN).  Information:
    decoupled=True adds a 1 uF bench capacitor VB-RET; pad=True measures through a pad (200 Ohm +
    1 pF, paper 000)."""
    extra = {**(DECOUPLED if decoupled else {}), **(PAD if pad else {})}
    return [Job("zac.spice", f"{tag}zac_{corner}_{temp}{'_dec' if decoupled else ''}{'_pad' if pad else ''}",
                {"TEMP": temp, **extra}, corner=corner, element=element)]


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
    ap.add_argument("--decoupled", action="store_true", help="information: 1 uF bench capacitor VB-RET")
    ap.add_argument("--pad", action="store_true", help="information: through a pad (200 Ohm + 1 pF)")
    a = ap.parse_args(argv)
    m = measure(run_jobs(jobs(a.corner, a.temp, decoupled=a.decoupled, pad=a.pad))[0])
    print(f"Ca (1-100 kHz geometric mean) = {m['ca']:.3f} nF/s^0.5; worst in-band phase = "
          f"{m['worst_phase']:.2f} deg; phase within limits from {m['band_lo']:.0f} Hz to {m['band_hi']:.0f} Hz")


if __name__ == "__main__":
    main()
