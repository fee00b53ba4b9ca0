"""Lab 07 reference solution: the order-1.5 Sallen-Key-type section of the course's filter
(blocks/filter, "Phase C"): IN -R1- A -R2- X, the element from X to ground, a unity-gain buffer
X -> OUT, C1 from A to OUT.  Only numpy and scipy: the grader runs this file in the sandbox.

Nodal analysis (the handout's questions 1-2): with the element's admittance Y = Ca s^0.5 + 1/Rp,
    KCL at X: VA = VX (1 + R2 Y);   KCL at A, VOUT = VX:   H = 1 / (1 + Y (R1 + R2 + s R1 R2 C1)).
Ideal element (Rp -> inf): H = a / (s^1.5 + b s^0.5 + a), a = 1/(R1 R2 C1 Ca), b = (R1 + R2)/(R1 R2 C1).
Frequency scaling s -> s/w0 of s^1.5 + b0 s^0.5 + a0 gives a = a0 w0^1.5, b = b0 w0 (question 4),
so b / a^(2/3) = b0 / a0^(2/3) whatever w0: the shape.
"""
import math

import numpy as np
from scipy.optimize import brentq

# the no-peaking shape at alpha = 1.5: the coefficient polynomials of paper 004_d95ecc5d8233f266.txt
# (its eqs. 13-14, the bracketed factors) evaluated at alpha - 1 = 0.5
_X = 0.5
A0 = -0.0992 * _X ** 2 + 0.0989 * _X + 1.004
B0 = -0.4838 * _X ** 2 + 2.023 * _X + 0.0104
F_PASS = 100.0          # the pass-band reference frequency of the cut-off (the flt_cutoff row)


def closed_form(f, r1, r2, c1, ca, rp):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    y = ca * np.sqrt(s) + (0.0 if rp is None else 1.0 / rp)
    return 1.0 / (1.0 + y * (r1 + r2 + s * r1 * r2 * c1))


def cutoff(r1, r2, c1, ca, rp):
    g0 = abs(closed_form(F_PASS, r1, r2, c1, ca, rp))
    g = lambda lf: abs(closed_form(10 ** lf, r1, r2, c1, ca, rp)) / g0 - 2 ** -0.5
    return 10 ** brentq(g, math.log10(F_PASS), 9.0, xtol=1e-13)


def _positive(name, v, allow_none=False):
    if v is None and allow_none:
        return
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
        raise ValueError(f"{name} must be a positive number, got {v!r}")


def design(fc, ca, rp, r_ratio):
    _positive("fc", fc)
    _positive("ca", ca)
    _positive("rp", rp, allow_none=True)
    _positive("r_ratio", r_ratio)
    if fc <= 2 * F_PASS:
        raise ValueError(f"fc = {fc!r} Hz: the cut-off is taken relative to the gain at {F_PASS:g} Hz; "
                         f"it must lie well above it (> {2 * F_PASS:g} Hz)")

    def values(w0):
        a, b = A0 * w0 ** 1.5, B0 * w0
        r1 = b / (a * ca * (1 + r_ratio))          # b/a = (R1 + R2) Ca
        r2 = r_ratio * r1
        return r1, r2, (r1 + r2) / (r1 * r2 * b)

    def err(lw0):
        return math.log(cutoff(*values(math.exp(lw0)), ca, rp) / fc)

    lw = math.log(2 * math.pi * fc)
    lw0 = brentq(err, lw - 5, lw + 5, xtol=1e-13)
    r1, r2, c1 = values(math.exp(lw0))
    return {"R1": r1, "R2": r2, "C1": c1}
