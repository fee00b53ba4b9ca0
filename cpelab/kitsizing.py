"""Kit-parametric sizing of the constant-phase element: device data in, sizes out.

One function for every kit (issue 14: "no kit-specific copy of the synthesis").  A kit hands in
`KitDevices` (its measured gate capacitance per area at 0 V, the tuning ratio Cgg(V_series_max)/Cgg(0),
the resistor's end resistance and resistance per um, and its drawing rules: gate length, widest
finger, resistor width, longest segment, grid); `size_element()` returns the ladder
(cpelab.ladder.synthesize over the band widened for tuning and spread, level set on the specified
band) and the devices: gate capacitors as nf fingers of W x L and resistors as nseg equal series
segments of W x L, each segment carrying its own end resistance.

Users: blocks/element/sizing.py (SKY130: nfet_g5v0d10v5 gates, res_xhigh_po_0p35) and
blocks/element_sg13g2/sizing.py (SG13G2: sg13_hv_nmos gates, rppd).  The two steps are separate
(`design_ladder`, `map_devices`) so that a block that fits its ladder otherwise (elem11's robust
ladder) still maps it through the same code.

Two drawing conventions are kit fields, chosen to keep Release-1 SKY130 sizes exactly:
`seg_basis` ("total": start the segment count from R/r_um, SKY130; "body": from (R - R_end)/r_um,
SG13G2) and `even_segments` (SG13G2 draws straight segments and wants both chain ends on one side).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .ladder import Ladder, pseudo_capacitance, synthesize


@dataclass(frozen=True)
class KitDevices:
    cgg0: float                  # fF/um^2, gate capacitance at 0 V (untuned state), tt 27 C
    k_tune: float                # Cgg(V_series_max)/Cgg(0)
    r_end: float                 # ohm, both heads of one resistor segment
    r_um: float                  # ohm/um of resistor body at res_w
    band_margin: float           # both band edges: spread of the time constants over corners/temperature
    ripple_budget: float = 2.5   # deg, design ripple of the synthesis
    l_gate: float = 20.0         # um
    w_finger_max: float = 20.0   # um per gate finger
    res_w: float = 0.35          # um
    res_seg_max: float = 60.0    # um per straight segment
    grid: float = 0.01           # um, W and L are rounded to it
    seg_basis: str = "total"     # "total" | "body" (see the module text)
    even_segments: bool = False
    ndigits: int | None = None   # round drawn sizes to this many decimals after the grid (None: no)


@dataclass
class Sized:
    ladder: Ladder
    design_band: tuple
    caps: list                   # [(name, C target, W per finger, L, nf)]
    res: list                    # [(name, R target, L per segment, nseg, W)]


def _q(x: float, k: KitDevices) -> float:
    v = round(x / k.grid) * k.grid
    return v if k.ndigits is None else round(v, k.ndigits)


def design_ladder(a: float, ca: float, band: tuple, n: int, k: KitDevices) -> tuple[Ladder, tuple]:
    """Series bias multiplies every gate capacitance by up to k_tune, which moves the ladder's band
    down by k_tune (Z(s; kC) = Z(ks; C)): synthesise at 0 V over [f_low, k f_high], widened at both
    ends by band_margin, then set the level on the specified band (the fit used the wider one)."""
    dband = (band[0] / k.band_margin, band[1] * k.k_tune * k.band_margin)
    lad = synthesize(a, ca, dband, n, ripple_budget=k.ripple_budget)
    f = np.logspace(np.log10(band[0]), np.log10(band[1]), 121)
    lvl = np.exp(np.mean(np.log(pseudo_capacitance(lad.impedance(f), f, a)))) / ca
    lad = Ladder(lad.a, lad.ca, lad.band, lad.R * lvl, lad.C / lvl, lad.Rp * lvl, lad.Cp / lvl, meta=lad.meta)
    return lad, dband


def gate_fingers(c: float, k: KitDevices) -> tuple[float, float, int]:
    """(W per finger, L, nf) of a gate capacitor of c farad."""
    w_total = c / (k.cgg0 * 1e-15) / k.l_gate
    nf = max(1, math.ceil(w_total / k.w_finger_max))
    return _q(w_total / nf, k), k.l_gate, nf


def res_segments(r: float, k: KitDevices, name: str = "R") -> tuple[float, int]:
    """(L per segment, nseg): the fewest segments of at most res_seg_max (from the seg_basis start)."""
    if k.seg_basis not in ("total", "body"):
        raise ValueError(f"seg_basis must be 'total' or 'body', not {k.seg_basis!r}")
    start = r / k.r_um if k.seg_basis == "total" else (r - k.r_end) / k.r_um
    nseg = max(1, math.ceil(start / k.res_seg_max))
    while (r / nseg - k.r_end) / k.r_um > k.res_seg_max:
        nseg += 1
    if k.even_segments:
        nseg += nseg % 2
    l_seg = (r / nseg - k.r_end) / k.r_um
    if l_seg < 1.0:
        raise ValueError(f"{name}: {r:.0f} ohm is too small for one resistor segment ({l_seg:.2f} um)")
    return _q(l_seg, k), nseg


def map_devices(lad: Ladder, k: KitDevices) -> tuple[list, list]:
    caps = [(f"C{i+1}", c) for i, c in enumerate(lad.C)] + [("Cp", lad.Cp)]
    res = [(f"R{i+1}", r) for i, r in enumerate(lad.R)] + [("Rp", lad.Rp)]
    return ([(nm, c, *gate_fingers(c, k)) for nm, c in caps],
            [(nm, r, *res_segments(r, k, nm), k.res_w) for nm, r in res])


def size_element(a: float, ca: float, band: tuple, n: int, k: KitDevices) -> Sized:
    lad, dband = design_ladder(a, ca, band, n, k)
    caps, res = map_devices(lad, k)
    return Sized(lad, dband, caps, res)
