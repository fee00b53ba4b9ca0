"""SG13G2 sizing: the shared, kit-parametric sizing (cpelab.kitsizing) fed with the SG13G2 device data.

Nothing of the synthesis or the device mapping is here: `cpelab.kitsizing.size_element` (the same
function blocks/element/sizing.py calls for SKY130) takes the kit's device data and returns the
ladder and the devices.  This module only (1) reads the measured device data (device_data.json, from
devices.py) into `KitInputs`, with the band margin from the resistor and Cgg spread measured on this
kit, and (2) splits each capacitor's fingers into device instances of at most `fingers_max` (the
layout's rows).  Resistors are straight rppd segments (legs = 1; README, "Sizing").

    python -m blocks.element_sg13g2.sizing      # prints the table, writes sizing.json
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field

import numpy as np

from cpelab import kitsizing
from cpelab.kitsizing import KitDevices
from cpelab.ladder import Ladder

from . import kit
from .devices import DeviceData

A, CA, BAND, N = 0.5, 10e-9, (1e3, 100e3), 4      # the element (same as SKY130)
OUT = kit.HERE / "sizing.json"


@dataclass
class KitInputs:
    """Everything kit-specific the sizing needs (for SKY130 these are constants in cpelab/sizing.py)."""
    cgg0: float                 # fF/um^2 at 0 V (untuned state), tt 27 C
    k_tune: float               # Cgg(V_series_max)/Cgg(0), tt 27 C
    r_end: float                # ohm, both heads of one resistor
    r_um: float                 # ohm/um of body at res_w
    band_margin: float          # both band edges: resistor corner + temperature shift of the time constants
    v_series_max: float = 0.7
    ripple_budget: float = 2.5  # deg
    l_gate: float = 20.0        # um
    w_finger_max: float = 36.0  # um: latch-up rule LU.b (N+ within 20 um of a p-tap) with taps between rows
    fingers_max: int = 17       # fingers per device instance (one layout row holds about 17)
    res_w: float = 0.5          # um, rppd minimum width
    res_ps: float = 0.18        # um, poly space of a bent rppd (kit minimum)
    res_kappa: float = 1.85     # kit model's bend term: leff = (b+1) l + (2/kappa weff + ps) b
    res_dw: float = 0.006       # um, weff = w + dw (rppd model)
    res_leg_max: float = 24.0   # um per straight segment: the resistor strip then spans the gate array's width
    res_legs_max: int = 1       # legs per instance: 1 = straight segments.  Bent rppd (b > 0) is not used: the
                                # kit's LVS extractor measures a bent rppd's l as leg + width with ps, the
                                # model and the PCell take l per leg, so a bent device never matches (README)
    grid: float = 0.005         # um, SG13G2 manufacturing grid
    gate_device: str = "sg13_hv_nmos"
    res_device: str = "rppd"


def kit_inputs(dd: DeviceData | None = None) -> KitInputs:
    dd = dd or DeviceData()
    cgg0 = dd.cgg_at(0.0)
    k = dd.cgg_at(0.7) / cgg0
    r_end, r_um = dd.res("rppd", "tt", 27.0)
    # time constants move with R: the widest resistor excursion over corners and temperatures
    rs = [dd.res("rppd", c, t)[1] for c in ("tt", "rlo", "rhi") for t in kit.TEMPS]
    spread = max(max(rs) / r_um, r_um / min(rs))
    # and with Cgg(0) over FET corners and temperatures
    cs = [dd.cgg_at(0.0, c, t) for c in ("tt", "ss", "ff", "sf", "fs") for t in kit.TEMPS]
    spread *= max(max(cs) / cgg0, cgg0 / min(cs))
    return KitInputs(cgg0=cgg0, k_tune=k, r_end=r_end, r_um=r_um, band_margin=round(spread * 1.05, 3))


@dataclass
class GateCap:
    name: str
    c_target: float
    w: float            # um per finger
    l: float
    nf: int
    chunks: list = field(default_factory=list)   # fingers per device instance (sum = nf)

    @property
    def area(self):
        return self.w * self.l * self.nf


@dataclass
class BentRes:      # a resistor of `ninst` series instances of `legs` legs (legs = 1: straight)
    name: str
    r_target: float
    l: float            # um per leg
    legs: int           # legs per instance (b = legs - 1 bends)
    ninst: int          # instances in series
    w: float

    @property
    def b(self):
        return self.legs - 1


@dataclass
class Sizing:
    ladder: Ladder
    inputs: KitInputs
    caps: list
    res: list
    meta: dict = field(default_factory=dict)

    def gate_area_um2(self):
        return sum(c.area for c in self.caps)

    def r_of(self, r: BentRes, r_end=None, r_um=None) -> float:
        k = self.inputs
        r_end = k.r_end if r_end is None else r_end
        r_um = k.r_um if r_um is None else r_um
        leff = r.legs * r.l + (2 / k.res_kappa * (r.w + k.res_dw) + k.res_ps) * r.b
        return r.ninst * (r_end + r_um * leff)

    def table(self) -> str:
        rows = [f"| n | R | {self.inputs.res_device} (bent) | C | {self.inputs.gate_device} gate |",
                "|---|---|---|---|---|"]
        for r, c in zip(self.res, self.caps):
            rows.append(f"| {r.name[1:]} | {r.r_target/1e3:.1f} kOhm | {r.ninst} x [W = {r.w} um, "
                        f"{r.legs} leg(s) of L = {r.l:.3f} um] | {c.c_target*1e12:.2f} pF | "
                        f"{c.nf} x [W = {c.w:.2f} um, L = {c.l:.0f} um] |")
        return "\n".join(rows)

    def to_dict(self):
        return {"inputs": asdict(self.inputs), "caps": [asdict(c) for c in self.caps],
                "res": [asdict(r) for r in self.res], "ladder_meta": self.ladder.meta,
                "ladder": {"R": list(self.ladder.R), "C": list(self.ladder.C), "Rp": self.ladder.Rp,
                           "Cp": self.ladder.Cp}, "gate_area_um2": self.gate_area_um2()}


def kit_devices(k: KitInputs) -> KitDevices:
    """The SG13G2 inputs as the shared sizing's device data (cpelab.kitsizing.KitDevices)."""
    if k.res_legs_max != 1:
        raise ValueError("bent rppd (res_legs_max > 1) is not drawn: the shared sizing maps straight segments")
    return KitDevices(cgg0=k.cgg0, k_tune=k.k_tune, r_end=k.r_end, r_um=k.r_um, band_margin=k.band_margin,
                      ripple_budget=k.ripple_budget, l_gate=k.l_gate, w_finger_max=k.w_finger_max,
                      res_w=k.res_w, res_seg_max=k.res_leg_max, grid=k.grid, seg_basis="body",
                      even_segments=True, ndigits=3)


def _chunks(nf: int, k: KitInputs) -> list:
    # full rows of fingers_max first: the layout packs the remainders of all capacitors into one row
    return [k.fingers_max] * (nf // k.fingers_max) + ([nf % k.fingers_max] if nf % k.fingers_max else [])


def element_sizing(inputs: KitInputs | None = None) -> Sizing:
    """The shared synthesis and device mapping (cpelab.kitsizing.size_element, the same call as SKY130's
    blocks/element/sizing.py) with the SG13G2 device data; here only the layout's finger rows are added."""
    k = inputs or kit_inputs()
    sz = kitsizing.size_element(A, CA, BAND, N, kit_devices(k))
    caps = [GateCap(nm, c, w, l, nf, _chunks(nf, k)) for nm, c, w, l, nf in sz.caps]
    res = [BentRes(nm, r, l, 1, nseg, w) for nm, r, l, nseg, w in sz.res]
    return Sizing(sz.ladder, k, caps, res, meta={"design_band_hz": sz.design_band})


def sized_ladder(s: Sizing, scale: float = 1.0) -> Ladder:
    """The ladder as drawn, capacitances scaled by `scale` (Cgg(0) at tt 27 C)."""
    R = np.array([s.r_of(r) for r in s.res])
    C = np.array([c.area * s.inputs.cgg0 * 1e-15 * scale for c in s.caps])
    return Ladder(s.ladder.a, s.ladder.ca, s.ladder.band, R[:-1], C[:-1], R[-1], C[-1])


if __name__ == "__main__":
    s = element_sizing()
    OUT.write_text(json.dumps(s.to_dict(), indent=1) + "\n")
    print(s.table())
    print(f"gate area {s.gate_area_um2()/1e6:.4f} mm^2; inputs {asdict(s.inputs)}; band {s.meta}")
