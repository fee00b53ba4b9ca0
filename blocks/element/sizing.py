"""Map the synthesised ladder onto kit devices: gate capacitors and res_xhigh_po segments.

Cn = W L Cgg (reference 000_7cc5fc3cb2cd4aaf.txt, eq. 1) with Cgg measured by the committed bench
blocks/element/tb/cgg.spice at 0 V (the untuned state, the minimum of the C-V curve), and
R(L) = R_end + r_um L from blocks/element/tb/rxhigh.spice.  Both benches run on the kit model.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from cpelab import kitsizing, spice
from cpelab.kitsizing import KitDevices
from cpelab.ladder import Ladder, element_impedance, pseudo_capacitance, synthesize
from scipy.optimize import minimize

TB = Path(__file__).resolve().parent / "tb"

# Element design choices (why, in blocks/element/analysis.md):
A, CA, BAND, N = 0.5, 10e-9, (1e3, 100e3), 4
V_SERIES_MAX = 0.7        # top of the series-bias tuning range, V
BAND_MARGIN = 1.2         # both band edges: hh/ll move res_xhigh_po by +-15 %, i.e. every time
                          # constant and so the response by a factor 1.18 in frequency
RIPPLE_BUDGET = 2.5       # deg, design ripple; the rest of the +-4 deg limit is for corners/PEX
L_GATE = 20.0             # um; longest gate the combined model accepts is ~20.19 um
W_FINGER_MAX = 20.0       # um per finger: square 20x20 fingers tile well in one p-well
RES_W = 0.35              # um, res_xhigh_po_0p35
RES_SEG_MAX = 21.0        # um per series segment: every ladder resistor is cut into segments of about
                          # 20 um (19.6-20.6 um with today's values, 56-59 squares) so that the
                          # segments of all resistors can be interdigitated in one array of equal
                          # pitch and nearly equal length (blocks/element/placement.py); a segment
                          # of 57 squares has 0.15 % of its value in its two contact heads
                          # (2 x 224 Ohm), and that share is the same for every resistor
RES_UNIT_UM = 20.0        # um: the unit length a short resistor's parallel segments aim at
RES_SEG_MIN = 10.0        # um: a resistor whose one 0.35 um segment would be shorter than this
                          # (under ~30 squares; R4 = 28.8 kOhm would be 3.9 um, 11 squares) is drawn as
                          # npar PARALLEL segments of about RES_UNIT_UM instead (issue 8): the contact
                          # heads, the etch bias of the body length and the head-to-body transition
                          # are a fixed amount per end, so their share of R (and of its mismatch)
                          # grows as 1/L; parallel units of the same device and length as the other
                          # resistors' segments keep that share at 0.15 % and let R4 be interdigitated
                          # with them (Release 3 / phase B used one res_xhigh_po_1p41 segment)
WIDE_MODEL, WIDE_W = "res_xhigh_po_1p41", 1.41
GRID = 0.01               # um, drawn-size grid used for W and L
LAYOUT_OVERHEAD = 0.09986 / 0.0747   # Release-3 layout: bounding box / gate area (~1.34)
RES_END_UM, RES_PITCH_UM = 6.0, 1.6  # resistor footprint: contact heads (um of length), 0.35 um body pitch


CHAR_BENCHES = {"cgg.spice": "cgg.dat", "cgb.spice": "cgb.dat", "rlim.spice": "rlim.dat", "rxhigh.spice": "rxhigh.dat",
                "bulk_bias.spice": "bulk_bias.dat", spice.ROOT / "blocks/amplifier/tb/pfet_gm.spice": "pfet_gm.dat"}


def _bench_dir(deck: str | Path) -> tuple[Path, Path]:
    deck = Path(deck) if Path(deck).is_absolute() else TB / deck
    if not deck.is_file():
        raise spice.SimulationError(f"characterisation bench {deck} is missing")
    tag = hashlib.sha256(deck.read_bytes()).hexdigest()[:10]   # a changed bench re-runs
    return deck, spice.BUILD / "char" / f"{deck.stem}-{tag}"


def prefetch():
    """Run every characterisation bench not yet cached, in parallel."""
    jobs = []
    for deck, out in CHAR_BENCHES.items():
        path, wd = _bench_dir(deck)
        if not (wd / out).is_file():
            jobs.append({"deck": path, "workdir": wd, "expect": (out,)})
    if jobs:
        spice.run_many(jobs)


def _measure(deck: str | Path, out: str) -> np.ndarray:
    """Run a characterisation bench once (cached in build/char/) and read its table."""
    deck, wd = _bench_dir(deck)
    if not (wd / out).is_file():
        spice.run(deck, workdir=wd, expect=(out,))
    return spice.read_table(wd / out)


def bulk_bias_curve() -> dict:
    """Bulk terminal through 10 kOhm: Vset, Vpw, current (uA), Cgg (fF/um^2)."""
    d = _measure("bulk_bias.spice", "bulk_bias.dat")
    return {"vset": d[:, 0], "vpw": d[:, 1], "i_ua": d[:, 3], "cgg": d[:, 5]}


def pfet_gm() -> tuple[float, float]:
    """(gm in S, Vsg in V) of the amplifier's input device at 10 uA."""
    d = _measure(spice.ROOT / "blocks/amplifier/tb/pfet_gm.spice", "pfet_gm.dat")
    return float(d[0, 1]), float(d[0, 3])


def cgg_curve() -> tuple[np.ndarray, np.ndarray]:
    """(V(G-SDB) in V, Cgg in fF/um^2) from the kit model, tt 27 C."""
    d = _measure("cgg.spice", "cgg.dat")
    return d[:, 0], d[:, 1]


def cgg_at(v: float) -> float:
    vv, cc = cgg_curve()
    return float(np.interp(v, vv, cc))


def rxhigh_fit(deck: str = "rxhigh.spice", out: str = "rxhigh.dat") -> tuple[float, float]:
    """(R_end in ohm, r_um in ohm/um) of res_xhigh_po_0p35 (rlim.spice: _1p41), tt 27 C."""
    d = _measure(deck, out)
    r_um, r_end = np.polyfit(d[:, 0], d[:, 1], 1)
    return float(r_end), float(r_um)


@dataclass
class GateCap:
    name: str
    c_target: float     # F
    w: float            # um per finger
    l: float            # um
    nf: int
    @property
    def area(self):      # um^2 of gate
        return self.w * self.l * self.nf


@dataclass
class Resistor:
    name: str
    r_target: float     # ohm
    l: float            # um per segment
    nseg: int
    w: float = RES_W
    model: str = "res_xhigh_po_0p35"
    r_end: float | None = None          # the model's R(L) fit used for this resistor
    r_um: float | None = None
    npar: int = 1                       # parallel chains of nseg segments (a short resistor)

    def ohms(self) -> float:
        return self.nseg * (self.r_end + self.r_um * self.l) / self.npar

    @property
    def units(self) -> int:             # drawn segments
        return self.nseg * self.npar


@dataclass
class Sizing:
    ladder: Ladder
    cgg0: float          # fF/um^2
    k_tune: float        # Cgg(0.7 V)/Cgg(0)
    r_end: float
    r_um: float
    caps: list
    res: list
    lim: Resistor | None = None      # bulk current limiter, VB pin -> p-well (issue 8)
    c_load: float = 0.0              # load at IN the ladder was fitted with, F

    def gate_area_um2(self):
        return sum(c.area for c in self.caps)

    def area_estimate_mm2(self) -> float:
        """First estimate of the laid-out area: gate area x the Release-3 layout's overhead ratio
        (0.0999 mm^2 laid out / 0.0747 mm^2 of gate, resistors, rings and routing included) plus
        every resistor's own footprint again (conservative: counted twice) and the limiter's."""
        res = sum(r.units * (r.l + RES_END_UM) * (RES_PITCH_UM if r.w == RES_W else r.w + 1.3) for r in self.res)
        if self.lim:
            res += self.lim.nseg * (self.lim.l + RES_END_UM) * (self.lim.w + 1.3)
        return (self.gate_area_um2() * LAYOUT_OVERHEAD + res) * 1e-6

    def table(self) -> str:
        rows = ["| n | R | res_xhigh_po (0p35 unless named) | C | nfet_g5v0d10v5 gate |", "|---|---|---|---|---|"]
        for r, c in zip(self.res, self.caps):
            tag = r.name[1:]
            dev = "" if r.model == "res_xhigh_po_0p35" else f"{r.model}: "
            n = f"{r.npar} parallel" if r.npar > 1 else f"{r.nseg}"
            rows.append(f"| {tag} | {r.r_target/1e3:.1f} kOhm | {n} x [{dev}W = {r.w} um, L = {r.l:.2f} um] "
                        f"| {c.c_target*1e12:.2f} pF | {c.nf} x [W = {c.w:.2f} um, L = {c.l:.0f} um] |")
        if self.lim:
            r = self.lim
            rows.append(f"| lim | {r.r_target/1e3:.1f} kOhm | {r.nseg} x [{LIM_DEVICE}: W = {r.w} um, L = {r.l:.2f} um]"
                        f" (VB -> p-well) | - | - |")
        return "\n".join(rows)

    def to_json(self) -> str:
        return json.dumps({"cgg0_fF_um2": self.cgg0, "k_tune": self.k_tune, "r_end": self.r_end,
                           "r_um": self.r_um, "caps": [asdict(c) for c in self.caps],
                           "res": [asdict(r) for r in self.res], "ladder_meta": self.ladder.meta,
                           "lim": asdict(self.lim) if self.lim else None, "c_load": self.c_load,
                           "area_estimate_mm2": self.area_estimate_mm2()},
                          indent=1)


def _q(x):
    return round(x / GRID) * GRID


def kit_devices(cgg0: float | None = None, k: float | None = None, r_end: float | None = None,
                r_um: float | None = None) -> KitDevices:
    """The SKY130 device data and drawing rules for the shared, kit-parametric mapping
    (cpelab.kitsizing: gate fingers, 0.35 um resistor segments).  The element's ladder itself is
    the issue-8 robust fit (robust_ladder: load, limiter, corners), not kitsizing.design_ladder."""
    if cgg0 is None:
        cgg0 = cgg_at(0.0)
    if k is None:
        k = cgg_at(V_SERIES_MAX) / cgg0
    if r_end is None or r_um is None:
        r_end, r_um = rxhigh_fit()
    return KitDevices(cgg0=cgg0, k_tune=k, r_end=r_end, r_um=r_um, band_margin=BAND_MARGIN,
                      ripple_budget=RIPPLE_BUDGET, l_gate=L_GATE, w_finger_max=W_FINGER_MAX, res_w=RES_W,
                      res_seg_max=RES_SEG_MAX, grid=GRID, seg_basis="total", even_segments=False)


def size_cap(name, c, cgg0):
    return GateCap(name, c, *kitsizing.gate_fingers(c, kit_devices(cgg0, 1.0, 0.0, 1.0)))


def size_lim(r, r_end, r_um, w=None):
    """The limiter: one segment of the wide resistor (R = R_end + r_um L)."""
    w = LIM_W if w is None else w
    l_seg = (r - r_end) / r_um
    if l_seg < 2.0 * w:
        raise ValueError(f"limiter {r:.0f} ohm: {l_seg:.2f} um is under two squares of {w} um: end effects dominate")
    return Resistor("Rlim", r, _q(l_seg), 1, w, LIM_DEVICE, r_end, r_um)


def size_res(name, r, r_end, r_um, wide=None):
    """Series segments of res_xhigh_po_0p35 of at most RES_SEG_MAX (cpelab.kitsizing.res_segments);
    a value whose one segment would be shorter than RES_SEG_MIN is drawn as npar parallel segments
    of about RES_UNIT_UM (R4).  `wide` is unused since R4 left res_xhigh_po_1p41 (kept for callers)."""
    if (r - r_end) / r_um < RES_SEG_MIN:
        npar = max(2, round((r_end + r_um * RES_UNIT_UM) / r))
        return Resistor(name, r, _q((r * npar - r_end) / r_um), 1, RES_W, "res_xhigh_po_0p35", r_end, r_um, npar)
    # each segment carries its own end resistance (cpelab.kitsizing.res_segments)
    l_seg, nseg = kitsizing.res_segments(r, kit_devices(1.0, 1.0, r_end, r_um), name)
    return Resistor(name, r, l_seg, nseg, RES_W, "res_xhigh_po_0p35", r_end, r_um)


def element_sizing(c_load: float | None = None, r_lim: float | None = None) -> Sizing:
    """Devices for the ladder fitted with the load at IN and the bulk limiter in place
    (robust_ladder: resistor corners x temperature x both series-bias ends over 1-100 kHz).
    A change of the load or the limiter flows through here to the schematic (and the layout)."""
    c_load = C_LOAD if c_load is None else c_load
    r_lim = RLIM if r_lim is None else r_lim
    cgg0, cggmax = cgg_at(0.0), cgg_at(V_SERIES_MAX)
    k = cggmax / cgg0
    lad = robust_ladder(c_load, r_lim)
    r_end, r_um = rxhigh_fit()
    caps = [size_cap(f"C{i+1}", c, cgg0) for i, c in enumerate(lad.C)] + [size_cap("Cp", lad.Cp, cgg0)]
    wide = rxhigh_fit("rlim.spice", "rlim.dat")
    res = [size_res(f"R{i+1}", r, r_end, r_um, wide) for i, r in enumerate(lad.R)] + \
          [size_res("Rp", lad.Rp, r_end, r_um, wide)]
    lim = size_lim(r_lim, *wide)
    return Sizing(lad, cgg0, k, r_end, r_um, caps, res, lim, c_load)


def sized_ladder(s: Sizing, scale: float = 1.0) -> Ladder:
    """The ladder as drawn (quantised sizes), with every capacitance scaled by `scale`."""
    R = np.array([r.ohms() for r in s.res])
    C = np.array([c.area * s.cgg0 * 1e-15 * scale for c in s.caps])
    return Ladder(s.ladder.a, s.ladder.ca, s.ladder.band, R[:-1], C[:-1], R[-1], C[-1])


# ---- issue 8: the ladder as the element uses it (load at IN, bulk limiter, corners) -------------
C_LOAD = 1e-12            # F at IN in every row: amplifier input + routing (issue 8: >= 1 pF until
                          # the amplifier exists); the synthesis fits the ladder with it in place
R_VB_SOURCE = 50.0        # ohm, the low-impedance source that drives the VB pin (row condition)
RLIM = 8e3                # ohm (tt 27 C), the on-chip bulk current limiter: I <= (0.9 V - Vpw)/R;
                          # at ll 85 C the resistor is 0.744 x nominal and the p-well clamps near
                          # 0.42 V, so I ~ 0.48/5.95k = 81 uA < 100 uA (elem_bulk_current); a smaller
                          # limiter costs current margin, a larger one phase (it sits in series
                          # with the body share of every gate capacitor)
LIM_DEVICE = "res_xhigh_po_1p41"   # same sheet/tempco as the ladder (tracks its corners); 1.41 um
LIM_W = 1.41                       # wide so that the ~5 um body is ~4 squares and its heads are ~2 %
ROBUST_BUDGET = 2.7       # deg: worst model phase error over the 18 design scenarios, 1-100 kHz;
                          # the rest of +-4 deg (1.3 deg) is for FET corners, mismatch (sigma
                          # ~0.1 deg) and layout parasitics (Release 3: -0.2 deg after R+C PEX);
                          # 3.0 deg gave 2.5 % less gate but left < 1 deg to both limits
CA_WINDOW = (8.5, 11.8)   # elem_ca_nominal limits (spec/spec.yaml); the level is centred in them
CA_MARGIN = (0.008, 0.02)  # relative margin kept by the model at the window's low and high edge: FET
                          # corners move Ca by +-0.4 %, mismatch by ~0.2 %; extraction raised Ca by
                          # 1.5 % in Release 3 (parasitic capacitance), so more room above
RC_RS = {"nom": 2000.0, "hh": 2300.0, "ll": 1700.0}   # res_xhigh_po sheet parameter per corner
TEMPS = (-40.0, 27.0, 85.0)
ROBUST_STARTS = (1.0,)    # band margin of the Valsa start ladder(s); starts 1.0 / 1.1 / 1.2 ended at
                          # 85.55 / 85.95 / 85.60 pF of gate: 1.0 is kept alone (a third of the time)


def rho(rc: str, temp: float) -> float:
    """res_xhigh_po R(corner, T)/R(tt, 27 C) with the card's tc (cpelab.models)."""
    from cpelab.models import r_temp_factor
    rs = RC_RS[rc]
    return rs / RC_RS["nom"] * r_temp_factor(temp, rs) / r_temp_factor(27.0, RC_RS["nom"])


def cgb_table() -> dict:
    """{(T, V): (Cgg fF/um^2, body share fb)} from blocks/element/tb/cgb.spice."""
    d = _measure("cgb.spice", "cgb.dat")
    return {(round(float(r[0])), round(float(r[1]), 2)): (float(r[3]), float(r[5])) for r in d}


@dataclass
class Scenario:
    rc: str
    temp: float
    vser: float
    rho: float           # resistor scale
    kappa: float         # gate-capacitance scale against Cgg(0 V, 27 C)
    fb: float            # body share of the gate current


def scenarios(v_hi: float = V_SERIES_MAX) -> list[Scenario]:
    tab = cgb_table()
    c0 = tab[(27, 0.0)][0]
    out = []
    for rc in RC_RS:
        for t in TEMPS:
            for v in (0.0, v_hi):
                cg, fb = tab[(round(t), round(v, 2))]
                out.append(Scenario(rc, t, v, rho(rc, t), cg / c0, fb))
    return out


def _eval(R, C, Rp, Cp_drawn, scs, f, c_load, r_lim, a=A):
    """(worst |phase + 90a| over scenarios, Ca of every 0 V scenario) of the element model
    (ladder.element_impedance, evaluated for all scenarios at once)."""
    rho_ = np.array([sc.rho for sc in scs])[:, None, None]
    kap = np.array([sc.kappa for sc in scs])[:, None, None]
    fb = np.array([sc.fb for sc in scs])[:, None]
    s = 2j * np.pi * np.asarray(f)[None, :, None]
    Rs, Cs, cps = R * rho_, C * kap, Cp_drawn * kap[..., 0]
    rw = r_lim * rho_[..., 0] + R_VB_SOURCE
    tau = s * Rs * Cs
    s1 = s[..., 0]
    lhs = np.sum(s * Cs * fb[..., None] * (1 + tau * (1 - fb[..., None])) / (1 + tau), axis=-1) + s1 * cps * fb + 1 / rw
    rhs = np.sum(s * Cs * fb[..., None] / (1 + tau), axis=-1) + s1 * cps * fb
    vw = rhs / lhs
    vg = (1 + tau * fb[..., None] * vw[..., None]) / (1 + tau)
    y = np.sum((1 - vg) / Rs, axis=-1) + 1 / (Rp * rho_[..., 0]) + s1 * (c_load + cps * (1 - fb * vw))
    z = 1 / y
    worst = float(np.max(np.abs(np.degrees(np.angle(z)) + 90 * a)))
    zero = np.array([sc.vser == 0.0 for sc in scs])
    cas = np.exp(np.mean(np.log(1 / (np.abs(z[zero]) * (2 * np.pi * np.asarray(f)) ** a)), axis=-1))
    return worst, cas


def _robust_ladder(c_load: float = C_LOAD, r_lim: float = RLIM, budget: float = ROBUST_BUDGET,
                  window=CA_WINDOW, scs: list | None = None, starts=ROBUST_STARTS) -> Ladder:
    """Ladder sized for the element as used: the load at IN and the limiter in the fit, judged over
    resistor corners (nom/hh/ll) x -40/27/85 C x series bias 0/0.7 V over 1-100 kHz.  Minimises the
    drawn gate capacitance while the worst phase error stays within `budget` and the 0 V Ca of every
    scenario stays inside `window` less CA_MARGIN.  Starts from Valsa ladders (ROBUST_STARTS)."""
    scs = scs or scenarios()
    f = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), 81)
    k = cgg_at(V_SERIES_MAX) / cgg_at(0.0)
    # starts: Valsa ladders over the tuning-widened band with a few margins for the resistor
    # corners; the best end point wins (Nelder-Mead in 10 dimensions finds local optima)
    margins, starts = starts, []
    for m in margins:
        v0 = synthesize(A, CA, (BAND[0] / m, BAND[1] * k * m), N, ripple_budget=2.5)
        starts.append(np.log(np.concatenate([v0.R, v0.C, [v0.Rp, max(v0.Cp, c_load) + 0.2e-12]])))
    lo_w, hi_w = window[0] * (1 + CA_MARGIN[0]) * 1e-9, window[1] * (1 - CA_MARGIN[1]) * 1e-9
    n = N

    def unpack(x):
        e = np.exp(x)
        return e[:n], e[n:2 * n], e[2 * n], e[2 * n + 1] - c_load     # Cp drawn = total - load

    def cost(x):
        R, C, Rp, cpd = unpack(x)
        if cpd < 0:
            return 1e6 * (1 - cpd / c_load)
        worst, cas = _eval(R, C, Rp, cpd, scs, f, c_load, r_lim)
        pen = max(0.0, worst - budget) ** 2 * 1e3
        pen += 1e5 * (max(0.0, np.log(lo_w / cas.min())) ** 2 + max(0.0, np.log(cas.max() / hi_w)) ** 2)
        return float((C.sum() + cpd) / 100e-12 + pen)

    opts = {"xatol": 1e-6, "fatol": 1e-9, "maxiter": 20000, "maxfev": 20000, "adaptive": True}
    results = []
    for x0 in starts:
        best = minimize(cost, x0, method="Nelder-Mead", options=opts)
        for _ in range(3):        # restarts from the last point (Nelder-Mead stalls in 10 dimensions)
            best = minimize(cost, best.x, method="Nelder-Mead", options=opts)
        results.append(best)
    best = min(results, key=lambda res: res.fun)
    R, C, Rp, cpd = unpack(best.x)
    worst, cas = _eval(R, C, Rp, cpd, scs, f, c_load, r_lim)
    return Ladder(A, CA, BAND, R, C, Rp, cpd,
                  meta={"phase_error_deg": worst, "ca_min": float(cas.min() * 1e9),
                        "ca_max": float(cas.max() * 1e9), "c_load": c_load, "r_lim": r_lim,
                        "budget_deg": budget, "cost": float(best.fun), "scenarios": len(scs)})


def robust_ladder(c_load: float = C_LOAD, r_lim: float = RLIM, budget: float = ROBUST_BUDGET,
                  window=CA_WINDOW, starts=ROBUST_STARTS) -> Ladder:
    """`_robust_ladder`, cached in build/char/ (about a minute of optimisation): the key holds the
    inputs, the characterisation data and this module's and ladder.py's source, so any change in
    the load, the limiter, the budget, the kit data or the code re-runs it."""
    scs = scenarios()
    from cpelab import ladder as _ladder_module
    src = (Path(__file__).read_text() + Path(_ladder_module.__file__).read_text())
    key = json.dumps({"c_load": c_load, "r_lim": r_lim, "budget": budget, "window": list(window),
                      "starts": list(starts),
                      "scs": [asdict(s) for s in scs], "k": cgg_at(V_SERIES_MAX) / cgg_at(0.0),
                      "src": hashlib.sha256(src.encode()).hexdigest()}, sort_keys=True)
    path = spice.BUILD / "char" / f"robust-{hashlib.sha256(key.encode()).hexdigest()[:12]}.json"
    if path.is_file():
        d = json.loads(path.read_text())
        return Ladder(A, CA, BAND, np.array(d["R"]), np.array(d["C"]), d["Rp"], d["Cp"], meta=d["meta"])
    lad = _robust_ladder(c_load, r_lim, budget, window, scs, starts)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(f".tmp{os.getpid()}")
    tmp.write_text(json.dumps({"R": lad.R.tolist(), "C": lad.C.tolist(), "Rp": lad.Rp, "Cp": lad.Cp,
                               "meta": lad.meta}))
    tmp.replace(path)
    return lad
