"""Bench (4): process corners and temperature.

Corners are the combined library's own sections (cpelab.bench_models.CORNERS): FET corners
tt ss ff sf fs (nominal R/C) and resistor/capacitor corners hh ll (typical FETs), built as trimmed
model files; `--cross` adds ss+hh and ff+ll combinations (FET and R/C corners together, built the
way the library builds its sections).  Temperatures -40/27/85 C.  res_xhigh_po's temperature
coefficient, which ngspice ignores in the combined model, is applied explicitly by the trimmed
model file (cpelab.bench_models, rtc=True).
At each (corner, temperature): series bias 0 and 0.7 V with bulk 0 V, and bulk 0.9 V through
the VB pin from 50 Ohm (limiter in the block), series bias 0 V, 1 pF at IN (reference/element/tb/ztune.spice).
    python -m cpelab.bench_corners [--short]
"""
from __future__ import annotations

import argparse
import itertools

from . import bench_models
from .bench import Job, band_mask, ca_mean, phase_deg, read_z, run_jobs, worst_phase
from .bench_bulk import read_dc

CORNERS = ("tt", "ss", "ff", "sf", "fs", "hh", "ll")
TEMPS = (-40, 27, 85)
SHORT = (("tt", 27), ("ss", -40), ("ll", -40), ("ff", 85), ("hh", 85))
CASES = (("s0", 0.0, 0.0), ("s07", 0.7, 0.0), ("b09", 0.0, 0.9))


def conditions(short=False, cross=False):
    if short:
        return list(SHORT)
    cs = list(CORNERS) + (["ss+hh", "ff+ll", "ss+ll", "ff+hh"] if cross else [])
    return list(itertools.product(cs, TEMPS))


def _model_corner(corner):
    return corner


def jobs(conds, element=None, tag="") -> list[Job]:
    out = []
    for corner, temp in conds:
        for name, vser, vbulk in CASES:
            out.append(Job("ztune.spice", f"{tag}corner_{corner.replace('+', '_')}_{temp}_{name}",
                           {"TEMP": temp, "VSER": vser, "VBULK": vbulk}, corner=corner,
                           element=element, expect=("z.dat", "dc.dat")))
    return out


def measure(wds, conds) -> list[dict]:
    rows, it = [], iter(wds)
    for corner, temp in conds:
        r = {"corner": corner, "temp": temp}
        for name, _, _ in CASES:
            wd = next(it)
            f, z = read_z(wd)
            r[f"ca_{name}"] = ca_mean(f, z)
            r[f"ph_{name}"] = worst_phase(f, z)
            ph = phase_deg(z[band_mask(f)])      # the whole in-band range, for the datasheet
            r[f"phmin_{name}"], r[f"phmax_{name}"] = float(ph.min()), float(ph.max())
            r[f"z_{name}"] = (f, z)
            if name == "b09":
                r["i_bulk_ua"] = read_dc(wd)[0] * 1e6
        r["ratio_series"] = r["ca_s07"] / r["ca_s0"]
        r["ratio_bulk"] = r["ca_b09"] / r["ca_s0"]
        rows.append(r)
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--short", action="store_true")
    ap.add_argument("--cross", action="store_true")
    a = ap.parse_args(argv)
    conds = conditions(a.short, a.cross)
    rows = measure(run_jobs(jobs(conds)), conds)
    print("corner  T[C]  Ca(0) Ca(0.7) ratio  ph(0)  ph(0.7)  Ca(b0.9) ratio_b  I_b[uA]")
    for r in rows:
        print(f"{r['corner']:6s} {r['temp']:5.0f} {r['ca_s0']:6.3f} {r['ca_s07']:6.3f} {r['ratio_series']:5.3f} "
              f"{r['ph_s0']:7.2f} {r['ph_s07']:7.2f} {r['ca_b09']:7.3f} {r['ratio_bulk']:6.3f} {r['i_bulk_ua']:7.2f}")


if __name__ == "__main__":
    main()
