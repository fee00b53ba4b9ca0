"""Bench (5): Monte Carlo mismatch (reference/element/tb/zmc.spice).

N copies of the element in one netlist with the *_mm model section: every device instance draws its
own mismatch when the netlist is parsed, so each copy is one mismatch sample.  The seed is fixed
(`.option seed`) and reported; the same seed reproduces every figure, another seed changes them
(tests/test_element_benches.py).  Long form: 30 samples; CI: 5.  tt, 27 C, series and bulk bias 0 V; each copy has its own load,
VB source (50 Ohm) and limiter.  Per sample: Ca and the in-band phase minimum and maximum.
    python -m cpelab.bench_mc [--n 30] [--seed 1]
"""
from __future__ import annotations

import argparse

import numpy as np

from .bench import Job, band_mask, ca_mean, phase_deg, read_z, run_jobs, worst_phase
from .sizing import C_LOAD, R_VB_SOURCE

SEED = 20240611


def jobs(n=30, seed=SEED, corner="tt", temp=27, element=None, tag="") -> list[Job]:
    inst = "\n".join(f"Iin{k} 0 in{k} dc 0 ac 1\nCload{k} in{k} ret {C_LOAD:g}\nVbulk{k} vbs{k} 0 0\n"
                     f"Rvb{k} vbs{k} vb{k} {R_VB_SOURCE:g}\nX{k} in{k} ret vb{k} dnw cpe_element" for k in range(n))
    wr = "\n".join(f"wrdata z{k}.dat real(v(in{k})) imag(v(in{k}))" for k in range(n))
    return [Job("zmc.spice", f"{tag}mc_{corner}_{temp}_n{n}_s{seed}",
                {"SEED": seed, "TEMP": temp, "INSTANCES": inst, "WRITES": wr}, corner=corner, mm=True,
                element=element, expect=tuple(f"z{k}.dat" for k in range(n)), timeout=300)]


def measure(wd, n) -> dict:
    zs = [read_z(wd, f"z{k}.dat") for k in range(n)]
    ca = np.array([ca_mean(f, z) for f, z in zs])
    ph = np.array([worst_phase(f, z) for f, z in zs])
    # per sample both in-band extremes: the ladder ripples on both sides of -45 deg, so the one
    # "farthest" from -45 deg flips between the two with mismatch (a bimodal statistic)
    ph_min = np.array([phase_deg(z[band_mask(f)]).min() for f, z in zs])
    ph_max = np.array([phase_deg(z[band_mask(f)]).max() for f, z in zs])
    return {"n": n, "ca": ca, "worst_phase": ph, "ph_min": ph_min, "ph_max": ph_max, "ca_mean": float(ca.mean()),
            "ca_sigma": float(ca.std(ddof=1)) if n > 1 else 0.0, "z": zs}


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--n", type=int, default=30)
    ap.add_argument("--seed", type=int, default=SEED)
    a = ap.parse_args(argv)
    m = measure(run_jobs(jobs(a.n, a.seed))[0], a.n)
    print(f"seed {a.seed}, {a.n} samples: Ca mean {m['ca_mean']:.4f} nF/s^0.5, sigma {m['ca_sigma']:.4f} "
          f"({100 * m['ca_sigma'] / m['ca_mean']:.3f} %); in-band phase minimum {m['ph_min'].min():.2f} .. "
          f"{m['ph_min'].max():.2f} deg, maximum {m['ph_max'].min():.2f} .. {m['ph_max'].max():.2f} deg")


if __name__ == "__main__":
    main()
