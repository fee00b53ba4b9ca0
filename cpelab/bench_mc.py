"""Bench (5): Monte Carlo mismatch (reference/element/tb/zmc.spice).

N copies of the element in one netlist with the *_mm model section: every device instance draws its
own mismatch when the netlist is parsed, so each copy is one mismatch sample.  The seed is fixed
(`.option seed`) and reported; the same seed reproduces every figure, another seed changes them
(tests/test_element_benches.py).  Long form: 30 samples; CI: 5.  tt, 27 C, series and bulk bias 0 V.
    python -m cpelab.bench_mc [--n 30] [--seed 1]
"""
from __future__ import annotations

import argparse

import numpy as np

from .bench import Job, ca_mean, read_z, run_jobs, worst_phase

SEED = 20240611


def jobs(n=30, seed=SEED, corner="tt", temp=27, element=None, tag="") -> list[Job]:
    inst = "\n".join(f"Iin{k} 0 in{k} dc 0 ac 1\nX{k} in{k} ret vb dnw cpe_element" for k in range(n))
    wr = "\n".join(f"wrdata z{k}.dat real(v(in{k})) imag(v(in{k}))" for k in range(n))
    return [Job("zmc.spice", f"{tag}mc_{corner}_{temp}_n{n}_s{seed}",
                {"SEED": seed, "TEMP": temp, "INSTANCES": inst, "WRITES": wr}, corner=corner, mm=True,
                element=element, expect=tuple(f"z{k}.dat" for k in range(n)), timeout=300)]


def measure(wd, n) -> dict:
    zs = [read_z(wd, f"z{k}.dat") for k in range(n)]
    ca = np.array([ca_mean(f, z) for f, z in zs])
    ph = np.array([worst_phase(f, z) for f, z in zs])
    return {"n": n, "ca": ca, "worst_phase": ph, "ca_mean": float(ca.mean()),
            "ca_sigma": float(ca.std(ddof=1)) if n > 1 else 0.0, "z": zs}


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--n", type=int, default=30)
    ap.add_argument("--seed", type=int, default=SEED)
    a = ap.parse_args(argv)
    m = measure(run_jobs(jobs(a.n, a.seed))[0], a.n)
    print(f"seed {a.seed}, {a.n} samples: Ca mean {m['ca_mean']:.4f} nF/s^0.5, sigma {m['ca_sigma']:.4f} "
          f"({100 * m['ca_sigma'] / m['ca_mean']:.3f} %); worst in-band phase {m['worst_phase'].min():.2f} .. "
          f"{m['worst_phase'].max():.2f} deg")


if __name__ == "__main__":
    main()
