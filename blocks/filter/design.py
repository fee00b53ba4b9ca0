"""Design equations of the order-1.5 low-pass filter (issue 13, phase A).

Realisation (argued in README.md): a cascade of a half-order R-element section and a first-order
RC section, separated by a pfet source follower:

    IN --Ra--+--[follower]--Rb--+-- OUT
             |                  |
          element            Cb (+ load)
             |                  |
            RET                GND

    H(s) = 1 / (1 + (s tau_a)^0.5) * 1 / (1 + s tau_b),   tau_a^0.5 = Ra Ca,  tau_b = Rb (Cb + CL)

Far above both corners |H| falls as w^-1.5, i.e. -30 dB/dec, phase -135 deg.  The two corner
frequencies are f_a = 1/(2 pi tau_a), f_b = 1/(2 pi tau_b); rho = f_b / f_a is a free choice
(default 1: both corners at the "pole frequency" f_p, where the -30 dB/dec asymptote meets 0 dB).
The -3 dB cut-off fc lies below f_p: fc = x3 f_p with x3 from |H(j x3)|^2 = 1/2 (0.2266 for rho = 1).

`design(fc, ca)` returns the component values, the closed-form response `response(f)` and the
slope a fit over a stop-band decade gives on that closed form (the cascade approaches -30 dB/dec
from above: the "1 +" terms are still felt a decade or two past the corners).

For comparison `eq12_response` evaluates the fractional low-pass form of paper
004_d95ecc5d8233f266.txt (its eqs. 12-14): a / (s^alpha + b s^(alpha-1) + a), with the
coefficients frequency-scaled by s -> s/w0.  Note: scaling s^alpha + b0 s^(alpha-1) + a0 by s -> s/w0
multiplies b0 by w0 (not by w0^(alpha-1)); see README.md for the check.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[2]

# res_xhigh_po_0p35 in the combined library, tt 27 C (blocks/element/sizing.md, blocks.element.sizing):
# R = R_UM * L + R_END per segment
R_UM = 7375.938587786885      # ohm/um
R_END = -213.1765819669497    # ohm
SEG_MAX_UM = 50.0             # longest segment (as the element's resistors)
MIM_CA = 2e-15                # F/um^2, sky130_fd_pr__cap_mim_m3_1 area term (parameters_cap_nom)
MIM_DW = 0.15                 # um, the model adds this to w and l


class DesignError(ValueError):
    """Inputs that describe no realisable filter."""


def measured_ca(datasheet: Path | None = None) -> float:
    """The element's measured Ca (F/s^0.5) at tt 27 C, 0 V, from its datasheet.

    Reads blocks/element/datasheet.md (the element's long-form datasheet, tt 27 C impedance section).
    A missing datasheet or line is an error, never a default."""
    cands = [Path(datasheet)] if datasheet else [ROOT / "blocks/element/datasheet.md"]
    for p in cands:
        if p.is_file():
            m = re.search(r"Ca = ([0-9.]+) nF/s\^0\.5; worst in-band phase", p.read_text())
            if m:
                return float(m.group(1)) * 1e-9
            raise DesignError(f"{p}: no 'Ca = ... nF/s^0.5; worst in-band phase' line (tt 27 C impedance section)")
    raise DesignError(f"element datasheet not found: {', '.join(str(c) for c in cands)}")


def half_order_section(f, fa):
    x = np.asarray(f, dtype=float) / fa
    return 1.0 / (1.0 + (1j * x) ** 0.5)


def first_order_section(f, fb):
    return 1.0 / (1.0 + 1j * np.asarray(f, dtype=float) / fb)


def x3db(rho: float) -> float:
    """-3 dB frequency of the normalised cascade (f_a = 1, f_b = rho)."""
    g = lambda x: abs(half_order_section(x, 1.0) * first_order_section(x, rho)) - 2 ** -0.5
    return float(brentq(g, 1e-6, 1e3, xtol=1e-12))


def segments(r: float, seg_max: float = SEG_MAX_UM) -> tuple[int, float]:
    """(n, L um): n equal res_xhigh_po_0p35 segments in series giving r ohm."""
    if not r > 0:
        raise DesignError(f"resistor value must be positive, got {r}")
    n = 1
    while (r / n - R_END) / R_UM > seg_max:
        n += 1
    length = (r / n - R_END) / R_UM
    if length < 1.0:
        raise DesignError(f"resistor {r:.4g} ohm is too small for res_xhigh_po_0p35 (L = {length:.3g} um)")
    return n, round(length, 2)


CB_UNITS = 6                  # Cb as 6 equal cap_mim_m3_1 in parallel: the kit generator draws at most 30 x 30 um


def mim_side(c: float) -> float:
    """Side (um) of a square cap_mim_m3_1 of capacitance c (area term only)."""
    if not c > 0:
        raise DesignError(f"capacitance must be positive, got {c}")
    return round(math.sqrt(c / MIM_CA) - MIM_DW, 2)


@dataclass
class Design:
    order: float
    fc: float            # Hz, -3 dB
    ca: float            # F/s^0.5
    rho: float
    fa: float
    fb: float
    ra: float
    rb: float
    cb: float            # MIM capacitance (F)
    cl: float            # load capacitance assumed (F)
    meta: dict = field(default_factory=dict)

    @property
    def fp(self) -> float:
        """Pole frequency: the -30 dB/dec asymptote meets 0 dB (f_a^(1/3) f_b^(2/3))."""
        return self.fa ** (1 / 3) * self.fb ** (2 / 3)

    def response(self, f, ca: float | None = None):
        """Closed-form H(j 2 pi f) with an ideal element of pseudocapacitance ca (default: design)."""
        ca = self.ca if ca is None else ca
        fa = 1.0 / (2 * math.pi * (self.ra * ca) ** 2)
        return half_order_section(f, fa) * first_order_section(f, self.fb)

    def magnitude_db(self, f, ca=None):
        return 20 * np.log10(np.abs(self.response(f, ca)))

    def phase_deg(self, f, ca=None):
        return np.degrees(np.angle(self.response(f, ca)))

    def fc_for(self, ca: float) -> float:
        """Closed-form -3 dB frequency when the element's Ca moves (tuning)."""
        fa = 1.0 / (2 * math.pi * (self.ra * ca) ** 2)
        g = lambda f: abs(half_order_section(f, fa) * first_order_section(f, self.fb)) - 2 ** -0.5
        return float(brentq(g, 1e-3 * self.fc, 1e3 * self.fc, xtol=1e-9))

    def slope(self, f1: float, f2: float, ca=None) -> float:
        """dB/dec of a straight-line fit to the closed form over f1..f2 (40 points/dec)."""
        f = np.logspace(math.log10(f1), math.log10(f2), int(40 * math.log10(f2 / f1)) + 1)
        return float(np.polyfit(np.log10(f), self.magnitude_db(f, ca), 1)[0])

    def table(self) -> str:
        na, la = segments(self.ra)
        nb, lb = segments(self.rb)
        return "\n".join([
            "| quantity | value |", "|---|---|",
            f"| order | {self.order} |", f"| cut-off fc (-3 dB) | {self.fc:.1f} Hz |",
            f"| element Ca (measured) | {self.ca * 1e9:.3f} nF/s^0.5 |",
            f"| corner ratio rho = f_b/f_a | {self.rho:g} |",
            f"| f_a (half-order) / f_b (first-order) / f_p | {self.fa:.0f} / {self.fb:.0f} / {self.fp:.0f} Hz |",
            f"| Ra | {self.ra / 1e3:.2f} kOhm = {na} x res_xhigh_po_0p35 L = {la} um |",
            f"| Rb | {self.rb / 1e3:.2f} kOhm = {nb} x res_xhigh_po_0p35 L = {lb} um |",
            f"| Cb | {self.cb * 1e12:.2f} pF = {CB_UNITS} x cap_mim_m3_1 {mim_side(self.cb / CB_UNITS)} x "
            f"{mim_side(self.cb / CB_UNITS)} um |",
            f"| load assumed CL | {self.cl * 1e12:.2f} pF |"])


def design(fc: float = 5e3, ca: float | None = None, order: float = 1.5, rho: float = 1.0,
           cb: float = 10e-12, cl: float = 1e-12) -> Design:
    """Component values for an order-`order` low-pass with -3 dB cut-off fc (Hz).

    ca: the element's pseudocapacitance (F/s^0.5); default: the measured value from its datasheet.
    The cascade realises order 1 + 0.5 only (the element is half-order)."""
    try:
        fc, order, rho, cb, cl = float(fc), float(order), float(rho), float(cb), float(cl)
    except (TypeError, ValueError) as exc:
        raise DesignError(f"fc, order, rho, cb, cl must be numbers: {exc}") from None
    if abs(order - 1.5) > 1e-12:
        raise DesignError(f"this realisation (first-order RC + half-order R-element) gives order 1.5 only, got {order}")
    if not (fc > 0 and math.isfinite(fc)):
        raise DesignError(f"cut-off must be a positive frequency, got {fc}")
    if not rho > 0 or not cb > 0 or cl < 0:
        raise DesignError(f"rho and cb must be positive and cl >= 0 (rho={rho}, cb={cb}, cl={cl})")
    ca = measured_ca() if ca is None else float(ca)
    if not (ca > 0 and math.isfinite(ca)):
        raise DesignError(f"Ca must be positive, got {ca}")
    x3 = x3db(rho)
    fa = fc / x3
    fb = rho * fa
    ra = 1.0 / (ca * math.sqrt(2 * math.pi * fa))   # |Z_element(fa)| = Ra
    rb = 1.0 / (2 * math.pi * fb * (cb + cl))
    return Design(order, fc, ca, rho, fa, fb, ra, rb, cb, cl, meta={"x3": x3})


# the element's DC resistance: its ladder's termination Rp (blocks/element/sizing.md, "Rp" r_target)
RP_ELEMENT = 2.676e6
ELEMENT_BAND = (1e3, 100e3)      # where the element's Ca and phase are specified (elem_phase)


def slope_with_rp(d: Design, f1: float, f2: float, rp: float = RP_ELEMENT) -> float:
    """Closed-form slope (dB/dec, 40 points/dec) with the element modelled as Rp || CPE."""
    f = np.logspace(math.log10(f1), math.log10(f2), int(40 * math.log10(f2 / f1)) + 1)
    z = 1.0 / (d.ca * (2j * math.pi * f) ** 0.5)
    zp = z * rp / (z + rp)
    h = zp / (zp + d.ra) * first_order_section(f, d.fb)
    return float(np.polyfit(np.log10(f), 20 * np.log10(np.abs(h)), 1)[0])


def decade_tradeoff(ca: float, fcs=(227.0, 500.0, 1e3, 2e3, 5e3), band=(10e3, 100e3), rho: float = 1.0,
                    rp: float = RP_ELEMENT) -> list[dict]:
    """Where can the fitted stop-band decade go?  For each cut-off: the half-order corner f_a, the
    closed-form slope over `band` (ideal element and Rp || CPE), the pass-band loss Rp/(Rp+Ra), and
    whether fc and f_a lie inside the element's specified band (README.md "Where the slope is fitted")."""
    out = []
    for fc in fcs:
        d = design(fc, ca=ca, rho=rho)
        out.append({"fc": fc, "fa": d.fa, "ra": d.ra, "slope": d.slope(*band), "slope_rp": slope_with_rp(d, *band, rp),
                    "pass_db": 20 * math.log10(rp / (rp + d.ra)), "k": band[0] / d.fa,
                    "fc_in_band": ELEMENT_BAND[0] <= fc <= ELEMENT_BAND[1],
                    "fa_in_band": ELEMENT_BAND[0] <= d.fa <= ELEMENT_BAND[1]})
    return out


def eq12_coefficients(alpha: float, f0: float, b_scaling: str = "w0"):
    """a, b of a/(s^alpha + b s^(alpha-1) + a) (004_d95ecc5d8233f266.txt eqs. 13-14 polynomials).

    b_scaling='w0' scales b by w0 (s -> s/w0); 'paper' by w0^(alpha-1) as printed in eq. 14."""
    w0 = 2 * math.pi * f0
    x = alpha - 1
    a0 = -0.0992 * x ** 2 + 0.0989 * x + 1.004
    b0 = -0.4838 * x ** 2 + 2.023 * x + 0.0104
    return a0 * w0 ** alpha, b0 * (w0 if b_scaling == "w0" else w0 ** (alpha - 1))


def eq12_response(f, alpha: float, f0: float, b_scaling: str = "w0"):
    a, b = eq12_coefficients(alpha, f0, b_scaling)
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return a / (s ** alpha + b * s ** (alpha - 1) + a)


def main(argv=None) -> int:
    d = design()
    print(d.table())
    for lo, hi in ((1e4, 1e5), (1e5, 1e6), (4e5, 4e6)):
        print(f"closed-form slope over {lo:g}-{hi:g} Hz: {d.slope(lo, hi):.2f} dB/dec")
    print("fitted decade 10-100 kHz (the top of the element's band) against the cut-off:")
    print("| fc (Hz) | f_a (Hz) | 10 kHz / f_a | slope ideal | slope Rp‖CPE | pass band (dB) | fc in 1-100 kHz | f_a in 1-100 kHz |")
    print("|---|---|---|---|---|---|---|---|")
    for r in decade_tradeoff(d.ca):
        print(f"| {r['fc']:.0f} | {r['fa']:.0f} | {r['k']:.2f} | {r['slope']:.2f} | {r['slope_rp']:.2f} | "
              f"{r['pass_db']:.2f} | {'yes' if r['fc_in_band'] else 'no'} | {'yes' if r['fa_in_band'] else 'no'} |")
    print("closed-form slope over [k f_a, 10 k f_a] (rho = 1):", ", ".join(
        f"k={k:g}: {d.slope(k * d.fa, 10 * k * d.fa):.2f}" for k in (1, 3, 10, 30, 100)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())


# =============================================================================================
# Phase C: the Sallen-Key-type order-1.5 section (the signed-off realisation, README.md)
# =============================================================================================
#
#     IN --R1--+--R2--+-- X --[buffer, gain g, Rout]-- OUT
#              |      |                                |
#              A    element (X to RET = GND)           |
#              |                                       |
#              +------------------C1-------------------+
#
# Nodal analysis, ideal element Z = 1/(Ca s^0.5), unity buffer:
#     H(s) = 1 / (R1 R2 C1 Ca s^1.5 + (R1 + R2) Ca s^0.5 + 1) = a / (s^1.5 + b s^0.5 + a),
#     a = 1/(R1 R2 C1 Ca),  b = (R1 + R2)/(R1 R2 C1)
# (paper 004_d95ecc5d8233f266.txt eq. 12 form).  Far above the cut-off the s^1.5 term leads and the
# error term falls as 1/f (b s^0.5 / s^1.5), not as 1/sqrt(f) as in the cascade: -30 dB/dec is reached
# within a decade of the cut-off.  R2 = k R1: R1 + R2 = b/(a Ca), C1 = (R1 + R2)/(R1 R2 b); k = 0.4 by default
# (a larger R1 lowers the buffer's stop-band floor Rout/R1, README.md).
# The shape (a0, b0 at w0 = 1) is paper 004's eq. 13-14 polynomial at alpha = 1.5 (no peaking);
# w0 is solved so that the closed form WITH the element's DC resistance Rp (a real element is
# Rp || CPE) has its -3 dB point, relative to the 100 Hz gain, at fc.

SK_F_PASS = 100.0
C1_UNIT_SIDE = 28.72          # um: the MIM unit (kit generator stops at 30 um), as Cb of phase B


def sk_response(f, r1, r2, c1, ca, rp=RP_ELEMENT, g=1.0, ro=0.0, cl=0.0):
    """Closed-form H(j 2 pi f) of the SK section with the element as Rp || CPE and a buffer of gain g
    and output resistance ro driving cl (nodal solution, exact)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    s = 2j * math.pi * f
    ye = ca * np.sqrt(s) + (1.0 / rp if rp else 0.0)
    g1, g2 = 1.0 / r1, 1.0 / r2
    # unknowns VA, VX, VO (VIN = 1): rows = KCL at A, KCL at X, buffer output
    m = np.zeros((len(f), 3, 3), dtype=complex)
    m[:, 0, 0] = g1 + g2 + s * c1
    m[:, 0, 1] = -g2
    m[:, 0, 2] = -s * c1
    m[:, 1, 0] = -g2
    m[:, 1, 1] = g2 + ye
    m[:, 2, 0] = -ro * s * c1
    m[:, 2, 1] = -g
    m[:, 2, 2] = 1 + ro * s * (c1 + cl)
    rhs = np.zeros((len(f), 3), dtype=complex)
    rhs[:, 0] = g1
    return np.linalg.solve(m, rhs[..., None])[:, 2, 0]


def _fc_rel(fn, lo=1.0, hi=1e7) -> float:
    """-3.01 dB point of |fn(f)| relative to |fn(SK_F_PASS)|."""
    g0 = abs(fn(SK_F_PASS)[0])
    h = lambda lf: abs(fn(10 ** lf)[0]) / g0 - 2 ** -0.5
    return float(10 ** brentq(h, math.log10(SK_F_PASS) + 1e-6, math.log10(hi), xtol=1e-12))


@dataclass
class SKDesign:
    order: float
    fc: float            # Hz, -3 dB relative to the 100 Hz gain
    ca: float            # F/s^0.5
    f0: float            # eq. 12 scaling frequency
    r1: float
    r2: float
    c1: float            # MIM (F)
    rp: float
    meta: dict = field(default_factory=dict)
    kind: str = "sk"

    @property
    def a(self) -> float:
        return 1.0 / (self.r1 * self.r2 * self.c1 * self.ca)

    @property
    def b(self) -> float:
        return (self.r1 + self.r2) / (self.r1 * self.r2 * self.c1)

    @property
    def c1_units(self) -> int:
        return max(1, round(self.c1 / (MIM_CA * (C1_UNIT_SIDE + MIM_DW) ** 2)))

    def response(self, f, ca=None, rp=None, g=1.0, ro=0.0, cl=0.0):
        return sk_response(f, self.r1, self.r2, self.c1, self.ca if ca is None else ca,
                           self.rp if rp is None else rp, g, ro, cl)

    def magnitude_db(self, f, **kw):
        return 20 * np.log10(np.abs(self.response(f, **kw)))

    def slope(self, f1: float, f2: float, **kw) -> float:
        f = np.logspace(math.log10(f1), math.log10(f2), int(40 * math.log10(f2 / f1)) + 1)
        return float(np.polyfit(np.log10(f), self.magnitude_db(f, **kw), 1)[0])

    def fc_for(self, ca: float, **kw) -> float:
        return _fc_rel(lambda f: self.response(f, ca=ca, **kw))

    def pass_db(self) -> float:
        return float(self.magnitude_db(SK_F_PASS)[0])

    def table(self) -> str:
        n1, l1 = segments(self.r1)
        n2, l2 = segments(self.r2)
        return "\n".join([
            "| quantity | value |", "|---|---|",
            f"| realisation | Sallen-Key-type order-1.5 section (element grounded, unity-gain buffer) |",
            f"| order | {self.order} |", f"| cut-off fc (-3 dB rel. to 100 Hz) | {self.fc:.1f} Hz |",
            f"| element Ca (measured) / Rp | {self.ca * 1e9:.3f} nF/s^0.5 / {self.rp / 1e6:.3f} MOhm |",
            f"| eq. 12 scaling f0 / a / b | {self.f0:.1f} Hz / {self.a:.4g} s^-1.5 / {self.b:.4g} s^-0.5 |",
            f"| R1 | {self.r1 / 1e3:.2f} kOhm = {n1} x res_xhigh_po_0p35 L = {l1} um |",
            f"| R2 | {self.r2 / 1e3:.2f} kOhm = {n2} x res_xhigh_po_0p35 L = {l2} um |",
            f"| C1 | {self.c1 * 1e12:.1f} pF = {self.c1_units} x cap_mim_m3_1 {C1_UNIT_SIDE} x {C1_UNIT_SIDE} um "
            f"({self.c1_units * (C1_UNIT_SIDE + MIM_DW) ** 2 * 1e-6:.3f} mm^2 of MIM) |",
            f"| closed-form pass band (100 Hz) | {self.pass_db():.2f} dB |",
            f"| closed-form slope 10-100 kHz | {self.slope(1e4, 1e5):.2f} dB/dec |"])


def sk_design(fc: float = 2.3e3, ca: float | None = None, order: float = 1.5, r_ratio: float = 0.4,
              rp: float = RP_ELEMENT) -> SKDesign:
    """R1, R2, C1 of the SK order-1.5 section for a -3 dB cut-off fc (relative to the 100 Hz gain).

    ca: the element's measured pseudocapacitance (default: its datasheet); rp: its DC resistance.
    r_ratio = R2/R1 (1: equal resistors)."""
    try:
        fc, order, r_ratio, rp = float(fc), float(order), float(r_ratio), float(rp)
    except (TypeError, ValueError) as exc:
        raise DesignError(f"fc, order, r_ratio, rp must be numbers: {exc}") from None
    if abs(order - 1.5) > 1e-12:
        raise DesignError(f"the element is half-order: this section gives order 1.5 only, got {order}")
    if not (fc > 0 and math.isfinite(fc)) or not r_ratio > 0 or not rp > 0:
        raise DesignError(f"fc, r_ratio and rp must be positive (fc={fc}, r_ratio={r_ratio}, rp={rp})")
    ca = measured_ca() if ca is None else float(ca)
    if not (ca > 0 and math.isfinite(ca)):
        raise DesignError(f"Ca must be positive, got {ca}")

    def values(f0):
        a, b = eq12_coefficients(1.5, f0)
        # a = 1/(R1 R2 C1 Ca), b = (R1+R2)/(R1 R2 C1), R2 = k R1: b/a = (1+k) R1 Ca
        r1 = b / (a * ca * (1 + r_ratio))
        r2 = r_ratio * r1
        c1 = (r1 + r2) / (r1 * r2 * b)
        return r1, r2, c1

    def err(lf0):
        r1, r2, c1 = values(10 ** lf0)
        return math.log10(_fc_rel(lambda f: sk_response(f, r1, r2, c1, ca, rp))) - math.log10(fc)

    lf0 = brentq(err, math.log10(fc) - 2, math.log10(fc) + 2, xtol=1e-12)
    r1, r2, c1 = values(10 ** lf0)
    return SKDesign(order, fc, ca, 10 ** lf0, r1, r2, c1, rp)
