"""CARELESS planted submission: allocates 10 GB at import."""
import numpy as np

_TABLE = np.ones(10 * 2**30, dtype=np.uint8)


def cpe_impedance(f, a, ca):
    return 1.0 / ((2j * np.pi * np.asarray(f, float)) ** a * ca)


def synthesize(a, ca, band, n):
    raise NotImplementedError
