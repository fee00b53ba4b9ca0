"""Map the synthesised ladder onto kit devices: gate capacitors and res_xhigh_po segments.

Cn = W L Cgg (reference 000_7cc5fc3cb2cd4aaf.txt, eq. 1) with Cgg measured by the committed bench
blocks/element/tb/cgg.spice at 0 V (the untuned state, the minimum of the C-V curve), and
R(L) = R_end + r_um L from blocks/element/tb/rxhigh.spice.  Both benches run on the kit model.
The synthesis and the device mapping are the shared, kit-parametric cpelab.kitsizing (the SG13G2 port
calls the same function with its own device data); this module holds the SKY130 data and rules.
"""
from __future__ import annotations

import hashlib
import json
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from cpelab import spice
from cpelab import kitsizing
from cpelab.kitsizing import KitDevices
from cpelab.ladder import Ladder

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
RES_SEG_MAX = 60.0        # um per series segment: keeps the resistor meander compact
GRID = 0.01               # um, drawn-size grid used for W and L


CHAR_BENCHES = {"cgg.spice": "cgg.dat", "rxhigh.spice": "rxhigh.dat", "bulk_bias.spice": "bulk_bias.dat",
                spice.ROOT / "blocks/amplifier/tb/pfet_gm.spice": "pfet_gm.dat"}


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


def rxhigh_fit() -> tuple[float, float]:
    """(R_end in ohm, r_um in ohm/um) of res_xhigh_po_0p35, tt 27 C."""
    d = _measure("rxhigh.spice", "rxhigh.dat")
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


@dataclass
class Sizing:
    ladder: Ladder
    cgg0: float          # fF/um^2
    k_tune: float        # Cgg(0.7 V)/Cgg(0)
    r_end: float
    r_um: float
    caps: list
    res: list

    def gate_area_um2(self):
        return sum(c.area for c in self.caps)

    def table(self) -> str:
        rows = ["| n | R | res_xhigh_po_0p35 | C | nfet_g5v0d10v5 gate |", "|---|---|---|---|---|"]
        for r, c in zip(self.res, self.caps):
            tag = r.name[1:]
            rows.append(f"| {tag} | {r.r_target/1e3:.1f} kOhm | {r.nseg} x [W = {r.w} um, L = {r.l:.2f} um] "
                        f"| {c.c_target*1e12:.2f} pF | {c.nf} x [W = {c.w:.2f} um, L = {c.l:.0f} um] |")
        return "\n".join(rows)

    def to_json(self) -> str:
        return json.dumps({"cgg0_fF_um2": self.cgg0, "k_tune": self.k_tune, "r_end": self.r_end,
                           "r_um": self.r_um, "caps": [asdict(c) for c in self.caps],
                           "res": [asdict(r) for r in self.res], "ladder_meta": self.ladder.meta},
                          indent=1)


def kit_devices(cgg0: float | None = None, k: float | None = None, r_end: float | None = None,
                r_um: float | None = None) -> KitDevices:
    """The SKY130 device data and drawing rules for the shared, kit-parametric sizing (cpelab.kitsizing)."""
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


def size_res(name, r, r_end, r_um):
    # each segment carries its own end resistance (cpelab.kitsizing.res_segments)
    l_seg, nseg = kitsizing.res_segments(r, kit_devices(1.0, 1.0, r_end, r_um), name)
    return Resistor(name, r, l_seg, nseg)


def element_sizing() -> Sizing:
    # the shared synthesis and device mapping (cpelab.kitsizing) with the SKY130 device data
    k = kit_devices()
    sz = kitsizing.size_element(A, CA, BAND, N, k)
    caps = [GateCap(*c) for c in sz.caps]
    res = [Resistor(*r) for r in sz.res]
    return Sizing(sz.ladder, k.cgg0, k.k_tune, k.r_end, k.r_um, caps, res)


def sized_ladder(s: Sizing, scale: float = 1.0) -> Ladder:
    """The ladder as drawn (quantised sizes), with every capacitance scaled by `scale`."""
    R = np.array([r.nseg * (s.r_end + s.r_um * r.l) for r in s.res])
    C = np.array([c.area * s.cgg0 * 1e-15 * scale for c in s.caps])
    return Ladder(s.ladder.a, s.ladder.ca, s.ladder.band, R[:-1], C[:-1], R[-1], C[-1])
