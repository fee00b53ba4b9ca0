"""Run the SG13G2 characterisation benches and write the device data the sizing takes as input.

    python -m blocks.element_sg13g2.devices        # writes device_data.json beside this file

Benches (tb/): cgg.spice (sg13_hv_nmos Cgg(V), one 20 x 20 um finger, FET corners x -40/27/85 C),
rsheet.spice (rhigh and rppd R(L) at W = 0.5 um, resistor corners x temperatures),
bulk_bias.spice (bulk through 10 kOhm, the element's gate area as one ng-finger device).
Every figure in the file carries its bench, corner and temperature.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np

from cpelab import spice

from . import kit

OUT = kit.HERE / "device_data.json"
WF, LG = 20.0, 20.0          # um, unit finger of the gate capacitors (also the cgg bench's device)
RW = 0.5                     # um, resistor width of the rsheet bench (the kits' minimum for both)
BULK_NF = 180                # fingers in the bulk bench: about the element's gate area (0.072 mm^2)
FET_CORNERS = ("tt", "ss", "ff", "sf", "fs")
RES_CORNERS = ("tt", "rlo", "rhi")


def _jobs():
    jobs = []
    for c in FET_CORNERS:
        for t in kit.TEMPS:
            jobs.append(("cgg", c, t, dict(deck="cgg.spice", workdir=kit.BUILD / f"char/cgg_{c}_{t:g}",
                                           corner=c, temp=t, expect=("cgg.dat",), WF=WF, LG=LG)))
    for c in RES_CORNERS:
        for t in kit.TEMPS:
            jobs.append(("rsheet", c, t, dict(deck="rsheet.spice", workdir=kit.BUILD / f"char/rsheet_{c}_{t:g}",
                                              corner=c, temp=t, expect=("rsheet.dat",), RW=RW)))
    for c, t in [("tt", -40.0), ("tt", 27.0), ("tt", 85.0), ("ss", 27.0), ("ff", 27.0), ("ss", 85.0), ("ff", 85.0)]:
        jobs.append(("bulk", c, t, dict(deck="bulk_bias.spice", workdir=kit.BUILD / f"char/bulk_{c}_{t:g}",
                                        corner=c, temp=t, expect=("bulk_bias.dat",), WF=WF, LG=LG,
                                        NF=BULK_NF, WTOT=BULK_NF * WF)))
    return jobs


def measure(workers: int = 3) -> dict:
    jobs = _jobs()
    dirs = kit.run_many([j[3] for j in jobs], workers=workers)
    data = {"kit": "ihp-sg13g2", "models": "libs.tech/ngspice/models cornerMOShv.lib + cornerRES.lib",
            "corners": {k: list(v) for k, v in kit.CORNERS.items()},
            "cgg": [], "res": [], "bulk": []}
    for (kind, c, t, _), wd in zip(jobs, dirs):
        if kind == "cgg":
            d = spice.read_table(wd / "cgg.dat")
            data["cgg"].append({"bench": "tb/cgg.spice", "corner": c, "temp_C": t, "wf_um": WF, "l_um": LG,
                                "v": [round(x, 4) for x in d[:, 0]], "cgg_fF_um2": [round(x, 5) for x in d[:, 1]]})
        elif kind == "rsheet":
            d = spice.read_table(wd / "rsheet.dat")
            for dev, col in (("rhigh", 1), ("rppd", 3)):
                r_um, r_end = np.polyfit(d[:, col - 1], d[:, col], 1)
                data["res"].append({"bench": "tb/rsheet.spice", "device": dev, "corner": c, "temp_C": t,
                                    "w_um": RW, "r_um_ohm": round(float(r_um), 4),
                                    "r_end_ohm": round(float(r_end), 3),
                                    "sheet_ohm_sq_drawn": round(float(r_um * RW), 2)})
        else:
            d = spice.read_table(wd / "bulk_bias.dat")
            data["bulk"].append({"bench": "tb/bulk_bias.spice", "corner": c, "temp_C": t, "nf": BULK_NF,
                                 "vset": [round(x, 3) for x in d[:, 0]], "vpw": [round(x, 4) for x in d[:, 1]],
                                 "i_uA": [round(x, 3) for x in d[:, 3]], "cgg_fF_um2": [round(x, 5) for x in d[:, 5]]})
    return data


def write(path: Path = OUT) -> dict:
    data = measure()
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
    return data


class DeviceData:
    """Read access to device_data.json (or a dict of the same form)."""

    def __init__(self, data: dict | None = None, path: Path = OUT):
        if data is None:
            if not Path(path).is_file():
                raise kit.KitError(f"{path} missing: run `python -m blocks.element_sg13g2.devices`")
            data = json.loads(Path(path).read_text())
        self.d = data

    def cgg_curve(self, corner="tt", temp=27.0):
        for e in self.d["cgg"]:
            if e["corner"] == corner and e["temp_C"] == temp:
                return np.array(e["v"]), np.array(e["cgg_fF_um2"])
        raise KeyError(f"no Cgg curve for {corner} {temp} C")

    def cgg_at(self, v, corner="tt", temp=27.0) -> float:
        vv, cc = self.cgg_curve(corner, temp)
        return float(np.interp(v, vv, cc))

    def res(self, device="rppd", corner="tt", temp=27.0) -> tuple[float, float]:
        """(R_end ohm, r_um ohm/um) at W = RW."""
        for e in self.d["res"]:
            if e["device"] == device and e["corner"] == corner and e["temp_C"] == temp:
                return e["r_end_ohm"], e["r_um_ohm"]
        raise KeyError(f"no {device} fit for {corner} {temp} C")

    def bulk(self, corner="tt", temp=27.0) -> dict:
        for e in self.d["bulk"]:
            if e["corner"] == corner and e["temp_C"] == temp:
                return {k: np.array(v) if isinstance(v, list) else v for k, v in e.items()}
        raise KeyError(f"no bulk curve for {corner} {temp} C")


def main(argv=None) -> int:
    d = write()
    print(f"wrote {OUT}: {len(d['cgg'])} C-V curves, {len(d['res'])} resistor fits, {len(d['bulk'])} bulk sweeps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
