"""Lab 07 reference solution: order-1.5 low-pass (half-order R-element section + first-order RC)."""
import math

import numpy as np
from scipy.optimize import brentq


def closed_form(f, ra, ca, rb, cb):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return 1.0 / (1.0 + ra * ca * s ** 0.5) / (1.0 + s * rb * cb)


def cutoff(ra, ca, rb, cb):
    fa = 1.0 / (2 * math.pi * (ra * ca) ** 2)
    fb = 1.0 / (2 * math.pi * rb * cb)
    g = lambda f: abs(closed_form(f, ra, ca, rb, cb)) - 2 ** -0.5
    return brentq(g, 1e-4 * min(fa, fb), 10 * max(fa, fb), xtol=1e-12, rtol=1e-12)


def design(fc, ca, cb):
    for name, v in (("fc", fc), ("ca", ca), ("cb", cb)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise ValueError(f"{name} must be a positive number, got {v!r}")
    # normalised: both corners at x = 1; |1 + (jx)^0.5|^2 |1 + jx|^2 = 2
    x3 = brentq(lambda x: abs((1 + (1j * x) ** 0.5) * (1 + 1j * x)) ** 2 - 2, 1e-6, 10, xtol=1e-14)
    fp = fc / x3
    return {"Ra": 1.0 / (ca * math.sqrt(2 * math.pi * fp)), "Rb": 1.0 / (2 * math.pi * fp * cb)}
