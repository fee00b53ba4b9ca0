"""Bench (7): voltage noise density of the open element against 4kT Re{Z} (tb/noise.spice).

A passive network's open-circuit noise is sqrt(4 k T Re{Z}).  ngspice gives the combined model's
res_xhigh_po body resistor no thermal noise (its resistance is an expression, which makes it a
behavioural element), so the bench runs twice: with the kit model as it is, and with the body
resistor's `noisy=1` flag set by the trimmed model file (cpelab.bench_models, rnoise=True).
    python -m cpelab.bench_noise
"""
from __future__ import annotations

import argparse

import numpy as np

from . import spice
from .bench import Job, read_z, run_jobs

K = 1.380649e-23


def jobs(corner="tt", temp=27, element=None, tag="") -> list[Job]:
    return [Job("noise.spice", f"{tag}noise_{corner}_{temp}_{'rn' if rn else 'kit'}", {"TEMP": temp},
                corner=corner, element=element, rnoise=rn, expect=("z.dat", "vn.dat"))
            for rn in (False, True)]


def measure(wds, temp=27) -> dict:
    out = {}
    for key, wd in zip(("kit", "noisy"), wds):
        f, z = read_z(wd)
        vn = spice.read_table(wd / "vn.dat")[:, 1]
        ref = np.sqrt(4 * K * (temp + 273.15) * z.real)
        out[key] = {"f": f, "vn": vn, "ref": ref, "ratio": vn / ref}
    return out


def at(d, f0):
    return float(np.interp(np.log10(f0), np.log10(d["f"]), d["vn"]))


def main(argv=None):
    argparse.ArgumentParser().parse_args(argv)
    m = measure(run_jobs(jobs()))
    for f0 in (1e3, 10e3, 100e3):
        print(f"{f0 / 1e3:5.0f} kHz: 4kTRe(Z) -> {np.interp(f0, m['kit']['f'], m['kit']['ref']) * 1e9:7.1f} nV/rtHz; "
              f"kit model {at(m['kit'], f0) * 1e9:7.2f}; with noisy body {at(m['noisy'], f0) * 1e9:7.1f}")


if __name__ == "__main__":
    main()
