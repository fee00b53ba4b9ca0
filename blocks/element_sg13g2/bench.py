"""SG13G2 element benches: impedance and both tunings over the kit's corners and -40/27/85 C,
30-seed... Monte Carlo with per-instance mismatch; measures as for SKY130 (Ca = geometric mean
of 1/(|Z| w^0.5) over 1-100 kHz, 40 points/decade; worst phase = in-band phase farthest from -45).

    python -m blocks.element_sg13g2.bench [--netlist PATH]     # prints every figure
"""
from __future__ import annotations

import argparse
import json
from pathlib import Path

import numpy as np

from cpelab import spice

from . import kit
from .schematic import CELL, NETDIR

A = 0.5
VS, VBB = 0.7, 0.9
MC_SEED, MC_N = 20240611, 30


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


def measure(corner="tt", temp=27.0, netlist: Path | None = None, workdir: Path | None = None, tag=""):
    netlist = Path(netlist or default_netlist())
    wd = workdir or kit.BUILD / f"bench/ztune{tag}_{corner}_{temp:g}"
    kit.run("ztune.spice", workdir=wd, corner=corner, temp=temp, NETLIST=netlist, VS=VS, VBB=VBB,
            expect=("z00.dat", "zs.dat", "zb.dat", "ib.dat"))
    return result_from(wd, corner, temp)


def result_from(wd, corner, temp):
    ca0, ph0 = ca_phase(*_read_z(wd / "z00.dat"))
    cas, phs = ca_phase(*_read_z(wd / "zs.dat"))
    cab, phb = ca_phase(*_read_z(wd / "zb.dat"))
    ib = spice.read_table(wd / "ib.dat")
    vpw = float(ib[0, 3])
    if not -0.01 <= vpw <= VBB + 0.01:
        raise spice.SimulationError(f"{wd}: nonphysical operating point, p-well at {vpw:.3f} V with "
                                    f"{VBB} V through 10 kOhm (isolbox model's spurious solution)")
    return {"corner": corner, "temp_C": temp, "ca0": ca0 * 1e9, "phase0": ph0, "ca_s": cas * 1e9,
            "phase_s": phs, "ca_b": cab * 1e9, "phase_b": phb, "tune_series": cas / ca0,
            "tune_bulk": cab / ca0, "ib_uA": float(ib[0, 1]), "vpw": float(ib[0, 3])}


def sweep(corners=kit.SPEC_CORNERS, temps=kit.TEMPS, netlist=None, workers=3, tag=""):
    netlist = Path(netlist or default_netlist())
    jobs = [dict(deck="ztune.spice", workdir=kit.BUILD / f"bench/ztune{tag}_{c}_{t:g}", corner=c, temp=t,
                 NETLIST=netlist, VS=VS, VBB=VBB, expect=("z00.dat", "zs.dat", "zb.dat", "ib.dat"))
            for c in corners for t in temps]
    dirs = kit.run_many(jobs, workers=workers)
    return [result_from(wd, j["corner"], j["temp"]) for wd, j in zip(dirs, jobs)]


def zac(netlist=None, corner="tt", temp=27.0):
    """Bench (1): 1 A AC current drive, 100 Hz-10 MHz; returns f, |Z|, phase."""
    wd = kit.run("zac.spice", workdir=kit.BUILD / f"bench/zac_{corner}_{temp:g}", corner=corner, temp=temp,
                 NETLIST=Path(netlist or default_netlist()), expect=("zac.dat",))
    return _read_z(wd / "zac.dat")


def mc_deck(netlist: Path, n=1, seed=MC_SEED) -> str:
    lines = [f"* SG13G2 element Monte Carlo: {n} copies in one netlist, per-instance mismatch, seed {seed}",
             "* (cornerMOShv mos_tt_mismatch + cornerRES res_typ_mismatch: agauss/gauss per subcircuit",
             "* instance), draws fixed by .option seed.  Untuned state and both tunings per copy.",
             f".option seed={seed}", "{MODELS}", ".temp {TEMP}", f".include {netlist}"]
    for k in range(n):
        lines += [f"Vin{k} in{k} 0 dc 0 ac 1", f"Xe{k} in{k} 0 vb{k} iso cpe_element_sg13g2",
                  f"Vbs{k} vbs{k} 0 dc 0", f"Rlim{k} vbs{k} vb{k} 10k", f"Cdec{k} vb{k} 0 1u"]
    lines += ["Viso iso 0 dc 1.2"] + [f".nodeset v(vb{k})=0" for k in range(n)] + [".control"]

    def dump(fname):
        out = ["ac dec 40 1k 100k"]
        vecs = []
        for k in range(n):
            out += [f"let zm{k} = mag(-1/i(Vin{k}))", f"let zp{k} = 180/pi*cph(-1/i(Vin{k}))"]
            vecs += [f"zm{k}", f"zp{k}"]
        out.append(f"wrdata {fname} " + " ".join(vecs))
        return out
    lines += dump("mc00.dat")
    lines += [f"alter Vin{k} dc = {VS}" for k in range(n)] + dump("mcs.dat")
    lines += [f"alter Vin{k} dc = 0" for k in range(n)] + [f"alter Vbs{k} dc = {VBB}" for k in range(n)]
    lines += dump("mcb.dat")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def monte_carlo(netlist=None, n=MC_N, seed=MC_SEED, temp=27.0, workdir=None, workers=3):
    """n runs, run k with `.option seed = seed + k`, one element copy each, mismatch sections
    (per-instance draws inside the element).  One copy per run: with 350 r3_cmc resistor
    instances per element, 30 copies in one matrix ran ~20x slower than 30 runs."""
    netlist = Path(netlist or default_netlist())
    base = Path(workdir or kit.BUILD / f"bench/mc_{seed}_{n}")
    jobs = [dict(deck=mc_deck(netlist, 1, seed + k), name="zmc.spice", workdir=base / f"s{seed + k}",
                 corner="tt", temp=temp, mismatch=True, expect=("mc00.dat", "mcs.dat", "mcb.dat"), timeout=300)
            for k in range(n)]
    dirs = kit.run_many(jobs, workers=workers)
    out = []
    for k, wd in enumerate(dirs):
        r = {key: ca_phase(*(lambda t: (t[:, 0], t[:, 1], t[:, 3]))(spice.read_table(wd / f"mc{key}.dat")))
             for key in ("00", "s", "b")}
        out.append({"run": k, "seed": seed + k, "ca0": r["00"][0] * 1e9, "phase0": r["00"][1],
                    "phase_s": r["s"][1], "phase_b": r["b"][1], "tune_series": r["s"][0] / r["00"][0],
                    "tune_bulk": r["b"][0] / r["00"][0]})
    return out


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlist")
    ap.add_argument("--mc", action="store_true")
    a = ap.parse_args()
    if a.mc:
        print(json.dumps(monte_carlo(a.netlist), indent=1))
    else:
        for r in sweep(netlist=a.netlist):
            print(" ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}" for k, v in r.items()))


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
