"""SG13G2 element benches: declarations (cpelab.bench.Bench, kit hook kit.SG13G2) over the decks in
tb/, and their measures.  As for SKY130: Ca = geometric mean of 1/(|Z| w^0.5) over 1-100 kHz,
40 points/decade; worst phase = in-band phase farthest from -45 deg.  Bench conditions: RET 0 V,
VB through 10 kOhm with 1 uF to RET (bench elements), ISO 1.2 V.

(1) impedance  tb/zac.spice    1 A AC current drive, 100 Hz-10 MHz: f, |Z|, phase (tt 27 C)
(2) tune       tb/ztune.spice  untuned, series 0.7 V, bulk 0.9 V through 10 kOhm; DC bulk current and
               p-well voltage; at every kit corner (mos tt ss ff sf fs; rlo = res_bcs, rhi = res_wcs)
               x -40/27/85 C.  A p-well outside 0..VBB (the isolbox model's spurious solution) is an error.
(3) mc         tb/zmc.spice    30 runs, run k with `.option seed = SEED + k`, mismatch sections.
(4) thd        tb/thd.spice    THD of the current at 10 kHz, 50/100/200 mV on 0 and 0.7 V bias (tt 27 C);
               measure blocks.element.benches.thd_of (the SKY130 element's, not a copy).
(5) noise      tb/noise.spice  open-circuit noise density against sqrt(4kT Re Z) (tt 27 C).

    python -m cpelab.bench element_sg13g2 [tune --corner ss --temp -40]
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from cpelab import spice
from cpelab.bench import Bench

from . import kit
from .schematic import CELL, NETDIR

A = 0.5
VS, VBB = 0.7, 0.9
MC_SEED, MC_N = 20240611, 30
ALL_CONDITIONS = tuple((c, t) for c in kit.SPEC_CORNERS for t in kit.TEMPS)
# the short (CI) form: tt 27 C and the conditions that gave each row's worst value in the long form
# (Ca low rhi -40, Ca high rlo 85, series ratio ss -40, phase and bulk current rhi 85, bulk ratio ss 85)
SHORT_CONDITIONS = (("tt", 27.0), ("ss", -40.0), ("ss", 85.0), ("rhi", -40.0), ("rhi", 85.0), ("rlo", 85.0))


def default_netlist() -> Path:
    p = NETDIR / f"{CELL}.spice"
    if not p.is_file():
        raise kit.KitError(f"{p} missing: run `python -m blocks.element_sg13g2.schematic` first")
    return p


def ca_phase(f, zm, zp) -> tuple[float, float]:
    f, zm, zp = map(np.asarray, (f, zm, zp))
    band = (f >= 1e3 * (1 - 1e-9)) & (f <= 100e3 * (1 + 1e-9))
    if band.sum() < 10:
        raise spice.SimulationError("impedance table does not cover 1-100 kHz")
    ca = float(np.exp(np.mean(np.log(1.0 / (zm[band] * (2 * np.pi * f[band]) ** A)))))
    dev = zp[band] + 90.0 * A
    return ca, float(zp[band][np.argmax(np.abs(dev))])


def _read_z(path):
    d = spice.read_table(path)
    return d[:, 0], d[:, 1], d[:, 3]


def result_from(wd, corner, temp):
    ca0, ph0 = ca_phase(*_read_z(wd / "z00.dat"))
    cas, phs = ca_phase(*_read_z(wd / "zs.dat"))
    cab, phb = ca_phase(*_read_z(wd / "zb.dat"))
    ib = spice.read_table(wd / "ib.dat")
    vpw = float(ib[0, 3])
    if not -0.01 <= vpw <= VBB + 0.01:
        raise spice.SimulationError(f"{wd}: nonphysical operating point, p-well at {vpw:.3f} V with "
                                    f"{VBB} V through 10 kOhm (isolbox model's spurious solution)")
    return {"corner": corner, "temp_C": float(temp), "ca0": ca0 * 1e9, "phase0": ph0, "ca_s": cas * 1e9,
            "phase_s": phs, "ca_b": cab * 1e9, "phase_b": phb, "tune_series": cas / ca0,
            "tune_bulk": cab / ca0, "ib_uA": float(ib[0, 1]), "vpw": float(ib[0, 3])}


def measure_tune(b: Bench, wds) -> dict:
    return {"results": [result_from(Path(wd), c, t) for (c, t), wd in zip(b.conditions, wds)]}


def measure_zac(b: Bench, wds) -> dict:
    f, zm, zp = _read_z(Path(wds[0]) / "zac.dat")
    return {"f": f, "zm": zm, "zp": zp}


def measure_mc(b: Bench, wds) -> dict:
    out = []
    for k, (seed, wd) in enumerate(zip(b.seeds, wds)):
        r = {key: ca_phase(*_read_z(Path(wd) / f"mc{key}.dat")) for key in ("00", "s", "b")}
        out.append({"run": k, "seed": seed, "ca0": r["00"][0] * 1e9, "phase0": r["00"][1],
                    "phase_s": r["s"][1], "phase_b": r["b"][1], "tune_series": r["s"][0] / r["00"][0],
                    "tune_bulk": r["b"][0] / r["00"][0]})
    return {"runs": out}


AMPS, BIAS, F0 = (0.05, 0.1, 0.2), (0.0, 0.7), 10e3
K = 1.380649e-23


def measure_thd(b: Bench, wds) -> dict:
    from blocks.element.benches import thd_of      # the SKY130 element's measure, shared
    out = {}
    for p, wd in zip(b.points, wds):
        vpw = spice.read_table(Path(wd) / "i.dat")[:, 3]
        if vpw.min() < -0.01 or vpw.max() > 0.01 + 0.05:
            raise spice.SimulationError(f"{wd}: p-well left 0 V during the transient ({vpw.min():.3f}.."
                                        f"{vpw.max():.3f} V): isolbox model's spurious solution?")
        out[(p[1]["VSER"], p[1]["VAMP"])] = thd_of(wd, F0)
    return out


def measure_noise(b: Bench, wds) -> dict:
    temp = b.conditions[0][1]
    d = spice.read_table(Path(wds[0]) / "z.dat")
    f, z = d[:, 0], d[:, 1] + 1j * d[:, 3]
    vn = spice.read_table(Path(wds[0]) / "vn.dat")[:, 1]
    ref = np.sqrt(4 * K * (temp + 273.15) * z.real)
    return {"f": f, "vn": vn, "ref": ref, "ratio": vn / ref}


def noise_at(m: dict, f0: float, key: str = "vn") -> float:
    return float(np.interp(np.log10(f0), np.log10(m["f"]), m[key]))


TB = kit.TB
BENCHES = {b.name: b for b in (
    Bench("impedance", TB / "zac.spice", expect=("zac.dat",), rows=(), measure=measure_zac,
          dut=default_netlist, kit=kit.SG13G2, timeout=300, doc="|Z| and phase, 100 Hz-10 MHz, tt 27 C"),
    Bench("tune", TB / "ztune.spice", conditions=ALL_CONDITIONS, params={"VS": VS, "VBB": VBB},
          expect=("z00.dat", "zs.dat", "zb.dat", "ib.dat"), measure=measure_tune, dut=default_netlist,
          rows=("elem_phase", "elem_ca_nominal", "elem_tune_series", "elem_tune_bulk", "elem_bulk_current"),
          kit=kit.SG13G2, timeout=300, doc="untuned / series 0.7 V / bulk 0.9 V at every corner x temperature"),
    Bench("mc", TB / "zmc.spice", seeds=tuple(MC_SEED + k for k in range(MC_N)), mm=True,
          params={"VS": VS, "VBB": VBB}, expect=("mc00.dat", "mcs.dat", "mcb.dat"), measure=measure_mc,
          dut=default_netlist, rows=("elem_phase", "elem_ca_nominal", "elem_tune_series", "elem_tune_bulk"),
          kit=kit.SG13G2, timeout=300, doc="30 seeded mismatch runs, tt 27 C"),
    Bench("thd", TB / "thd.spice", points=tuple((f"{v:g}_{a:g}", {"VSER": v, "VAMP": a}) for v in BIAS for a in AMPS),
          expect=("i.dat",), measure=measure_thd, dut=default_netlist, kit=kit.SG13G2, timeout=300,
          doc="THD of the current at 10 kHz, tt 27 C"),
    Bench("noise", TB / "noise.spice", expect=("z.dat", "vn.dat"), measure=measure_noise, dut=default_netlist,
          kit=kit.SG13G2, timeout=300, doc="noise density vs sqrt(4kT Re Z), tt 27 C"),
)}



def sweep(corners=kit.SPEC_CORNERS, temps=kit.TEMPS, netlist=None, workers=None, tag="", conditions=None,
          log=None):
    """The tune bench at every (corner, temperature); a list of result dicts."""
    conds = tuple(conditions) if conditions is not None else tuple((c, t) for c in corners for t in temps)
    return BENCHES["tune"].run(conds, dut=Path(netlist) if netlist else None, tag=tag, workers=workers,
                               log=log)["results"]


def measure(corner="tt", temp=27.0, netlist: Path | None = None, workdir: Path | None = None, tag=""):
    """The tune bench at one condition (work folder `workdir`, else under build/bench/)."""
    b = BENCHES["tune"]
    from cpelab import bench as runner
    js = b.jobs(((corner, temp),), dut=Path(netlist) if netlist else None, tag=tag)
    root = runner.WORK
    if workdir is not None:
        workdir = Path(workdir)
        js[0].tag, root = workdir.name, workdir.parent
    wds = runner.run(js, root=root, workers=1)
    return result_from(Path(wds[0]), corner, temp)


def zac(netlist=None, corner="tt", temp=27.0):
    m = BENCHES["impedance"].run(((corner, temp),), dut=Path(netlist) if netlist else None)
    return m["f"], m["zm"], m["zp"]


def monte_carlo(netlist=None, n=MC_N, seed=MC_SEED, temp=27.0, workdir=None, workers=None, log=None):
    """n runs, run k with `.option seed = seed + k` (per-instance mismatch inside the element)."""
    b = BENCHES["mc"].with_(seeds=tuple(seed + k for k in range(n)))
    tag = f"{Path(workdir).name}_" if workdir else ""
    return b.run(((b.conditions[0][0], temp),), dut=Path(netlist) if netlist else None, tag=tag,
                 workers=workers, log=log)["runs"]


def print_bench(name: str, m: dict) -> None:
    if name == "tune":
        for r in m["results"]:
            print(" ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}" for k, v in r.items()))
        for rid, (ok, worst, msg) in judge_rows(m["results"]).items():
            print(("PASS " if ok else "FAIL ") + msg)
    elif name == "mc":
        for r in m["runs"]:
            print(" ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}" for k, v in r.items()))
    elif name == "thd":
        for (v, a), x in m.items():
            print(f"bias {v:g} V, amplitude {a * 1e3:.0f} mV: THD {x:.4f} %")
    elif name == "noise":
        for f0 in (1e3, 10e3, 100e3):
            print(f"{f0 / 1e3:g} kHz: {noise_at(m, f0) * 1e9:.1f} nV/rtHz, sqrt(4kT Re Z) {noise_at(m, f0, 'ref') * 1e9:.1f}")
    else:
        i = np.argmin(np.abs(m["f"] - 10e3))
        print(f"|Z|(10 kHz) = {m['zm'][i]:.4g} ohm, phase {m['zp'][i]:.2f} deg")


ROW_FIGURES = {  # spec row -> (figure in a sweep result, worst = min or max or both ends)
    "elem_phase": ("phase0", "phase_s", "phase_b"),
    "elem_ca_nominal": ("ca0",),
    "elem_tune_series": ("tune_series",),
    "elem_tune_bulk": ("tune_bulk",),
    "elem_bulk_current": ("ib_uA",),
}


def judge_rows(results: list[dict], rows=None) -> dict:
    """Judge every element row (SG13G2 column) on a sweep: {row: (passed, worst value, message)}.
    The worst value is the one with the least margin to the row's limits."""
    from cpelab import spec
    rows = rows or spec.load()
    out = {}
    for rid, keys in ROW_FIGURES.items():
        row = rows[rid].for_kit("sg13g2")
        vals = [r[k] for r in results for k in keys]

        def margin(v):
            m = []
            if row.lo is not None:
                m.append(v - row.lo)
            if row.hi is not None:
                m.append(row.hi - v)
            return min(m)
        worst = min(vals, key=margin)
        ok, msg = row.judge(worst)
        out[rid] = (ok, worst, msg)
    return out
