"""Valsa/Morrison RC ladder approximating a constant-phase element Z = 1/(s^a Ca).

Structure (reference 000_7cc5fc3cb2cd4aaf.txt, Fig. 1): Rp || Cp || sum_k (R_k + 1/(s C_k)),
k = 1..N.  Branch time constants are spaced geometrically by `ab`; resistances by
r = ab**a and capacitances by c = ab**(1-a), which makes the admittance grow as w**a
between the corners (each decade of corners adds admittance in the ratio ab**-a).
Rp = R1 (1-r)/r and Cp = C_N c/(1-c) continue the series past both ends (Valsa's terminations).
Spacing and placement are chosen numerically (worst phase error, or total capacitance under a
ripple budget), and the impedance level is set so that the geometric-mean Ca over the band equals
the target.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import minimize


class LadderInputError(ValueError):
    """Raised for inputs that describe no realisable constant-phase element."""


@dataclass
class Ladder:
    a: float
    ca: float
    band: tuple[float, float]
    R: np.ndarray          # series branch resistors, ohm (N)
    C: np.ndarray          # series branch capacitors, F (N)
    Rp: float
    Cp: float
    meta: dict = field(default_factory=dict)

    @property
    def n(self) -> int:
        return len(self.R)

    def impedance(self, f):
        return ladder_impedance(self.R, self.C, self.Rp, self.Cp, f)


def check_inputs(a, ca, band, n):
    """Clear errors for inputs that cannot describe a CPE ladder."""
    try:
        a = float(a); ca = float(ca); n_int = int(n)
    except (TypeError, ValueError) as exc:
        raise LadderInputError(f"a, Ca and N must be numbers: {exc}") from None
    if not 0.0 < a < 1.0:
        raise LadderInputError(f"order a must lie strictly between 0 and 1, got {a}")
    if not ca > 0.0 or not np.isfinite(ca):
        raise LadderInputError(f"pseudocapacitance Ca must be positive and finite, got {ca}")
    if n_int != n or n_int < 1:
        raise LadderInputError(f"section count N must be an integer >= 1, got {n}")
    try:
        f1, f2 = (float(x) for x in band)
    except (TypeError, ValueError):
        raise LadderInputError(f"band must be two frequencies (f_low, f_high) in Hz, got {band!r}") from None
    if not (f1 > 0 and f2 > 0 and np.isfinite(f1) and np.isfinite(f2)):
        raise LadderInputError(f"band edges must be positive frequencies, got {band!r}")
    if f2 <= f1:
        raise LadderInputError(f"band is empty or inverted: f_low={f1} Hz >= f_high={f2} Hz")
    return a, ca, (f1, f2), n_int


def cpe_impedance(f, a, ca):
    """Closed form of the ideal element, Z = 1/((j w)^a Ca)."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return 1.0 / ((1j * w) ** a * ca)


def ladder_impedance(R, C, Rp, Cp, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)[..., None]
    y = np.sum(1.0 / (np.asarray(R) + 1.0 / (s * np.asarray(C))), axis=-1)
    y = y + 1.0 / Rp + s[..., 0] * Cp
    return 1.0 / y


def pseudo_capacitance(z, f, a):
    """Ca seen at each frequency: Ca = 1/(|Z| w^a)."""
    return 1.0 / (np.abs(z) * (2 * np.pi * np.asarray(f)) ** a)


def _unit_ladder(a, n, ab, w1):
    """Ladder with R1 = 1 ohm and first corner at w1 (rad/s)."""
    k = np.arange(n)
    r, c = ab ** a, ab ** (1 - a)
    R = r ** k
    C = (1.0 / w1) * c ** k
    Rp = R[0] * (1 - r) / r
    Cp = C[-1] * c / (1 - c)
    return R, C, Rp, Cp


def _grid(f1, f2, per_decade=60):
    return np.logspace(np.log10(f1), np.log10(f2), int(per_decade * np.log10(f2 / f1)) + 2)


def synthesize(a=0.5, ca=10e-9, band=(1e3, 100e3), n=4, ripple_budget=None) -> Ladder:
    """N-section ladder for Z = 1/(s^a Ca) over `band` (Hz).

    ripple_budget=None: minimise the worst phase error over the band (the lab's task).
    ripple_budget=x (deg): minimise the total capacitance (so the gate area) while the worst
    phase error stays within x; this is how the element is sized.
    """
    a, ca, (f1, f2), n = check_inputs(a, ca, band, n)
    if ripple_budget is not None and not ripple_budget > 0:
        raise LadderInputError(f"ripple budget must be a positive angle in degrees, got {ripple_budget}")
    f = _grid(f1, f2)
    target = -90.0 * a
    span = np.log10(f2 / f1)

    def build(x):
        log_ab, log_w1 = x
        R, C, Rp, Cp = _unit_ladder(a, n, 10 ** (-abs(log_ab)), 2 * np.pi * 10 ** log_w1)
        # impedance level: scale R by k and C by 1/k keeps every time constant while Ca
        # goes as 1/k, so k = (geometric-mean Ca of the unit ladder over the band) / target
        ca_unit = np.exp(np.mean(np.log(pseudo_capacitance(ladder_impedance(R, C, Rp, Cp, f), f, a))))
        k = ca_unit / ca
        return R * k, C / k, Rp * k, Cp / k

    def worst(x):
        z = ladder_impedance(*build(x), f)
        return float(np.max(np.abs(np.degrees(np.angle(z)) - target)))

    def total_c(x):
        _, C, _, Cp = build(x)
        return float((C.sum() + Cp) / (ca * (2 * np.pi * f1) ** (a - 1)))

    if ripple_budget is None:
        cost = worst
    else:
        def cost(x):
            return total_c(x) + 1e3 * max(0.0, worst(x) - ripple_budget) ** 2

    # starts: corners spread over the band, first corner at or just below the band's low edge
    starts = [(max(span / d, 0.3), np.log10(f1) + o)
              for d in (max(n - 1, 1), max(n, 1), max(n + 1, 1)) for o in (-0.3, 0.0, 0.3)]
    best = min((minimize(cost, x0, method="Nelder-Mead",
                         options={"xatol": 1e-7, "fatol": 1e-9, "maxiter": 4000}) for x0 in starts),
               key=lambda res: res.fun)
    R, C, Rp, Cp = build(best.x)
    return Ladder(a, ca, (f1, f2), R, C, Rp, Cp,
                  meta={"ab": float(10 ** (-abs(best.x[0]))), "phase_error_deg": worst(best.x),
                        "ripple_budget_deg": ripple_budget})


def phase_error(lad: Ladder, f1=None, f2=None):
    """Worst |phase - (-90 a)| in degrees over [f1, f2] (default: the ladder's band)."""
    f1 = lad.band[0] if f1 is None else f1
    f2 = lad.band[1] if f2 is None else f2
    f = _grid(f1, f2)
    return float(np.max(np.abs(np.degrees(np.angle(lad.impedance(f))) + 90.0 * lad.a)))


def element_impedance(R, C, Rp, Cp, f, c_load=0.0, r_well=0.0, fb=0.0):
    """Ladder as it sits in the element: every gate capacitor (branch C_k and Cp) returns the share
    `fb` of its current through the p-well, which reaches RET only through `r_well` (the bulk
    terminal's current limiter plus the source driving VB); the rest returns to RET directly
    (gate-to-source/drain).  `c_load` is the load at IN (amplifier input and routing), in parallel.
    With r_well = 0 or fb = 0 this is ladder_impedance() plus c_load.

    Node analysis with IN at 1 V and RET at 0: gate node k settles at
    v_k = (1 + s R_k C_k fb v_w) / (1 + s R_k C_k), which leaves one equation for the p-well v_w.
    """
    s = 2j * np.pi * np.asarray(f, dtype=float)[..., None]
    R, C = np.asarray(R, dtype=float), np.asarray(C, dtype=float)
    tau = s * R * C
    if r_well > 0 and fb > 0:
        lhs = np.sum(s * C * fb * (1 + tau * (1 - fb)) / (1 + tau), axis=-1) + s[..., 0] * Cp * fb + 1.0 / r_well
        rhs = np.sum(s * C * fb / (1 + tau), axis=-1) + s[..., 0] * Cp * fb
        vw = rhs / lhs
    else:
        vw = np.zeros(np.shape(s[..., 0]), dtype=complex)
    vg = (1 + tau * fb * vw[..., None]) / (1 + tau)
    y = np.sum((1 - vg) / R, axis=-1) + 1.0 / Rp + s[..., 0] * (c_load + Cp * (1 - fb * vw))
    return 1.0 / y
