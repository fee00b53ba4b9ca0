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


def mc_deck(netlist: Path, n=MC_N, seed=MC_SEED) -> str:
    lines = [f"* SG13G2 element Monte Carlo: {n} copies in one netlist, per-instance mismatch",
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


def monte_carlo(netlist=None, n=MC_N, seed=MC_SEED, temp=27.0, workdir=None):
    netlist = Path(netlist or default_netlist())
    wd = workdir or kit.BUILD / f"bench/mc_{seed}_{n}"
    kit.run(mc_deck(netlist, n, seed), name="zmc.spice", workdir=wd, corner="tt", temp=temp, mismatch=True,
            expect=("mc00.dat", "mcs.dat", "mcb.dat"), timeout=600)
    out = []
    tabs = {k: spice.read_table(wd / f"mc{k}.dat") for k in ("00", "s", "b")}
    for k in range(n):
        r = {}
        for key, t in tabs.items():
            r[key] = ca_phase(t[:, 0], t[:, 4 * k + 1], t[:, 4 * k + 3])
        out.append({"run": k, "ca0": r["00"][0] * 1e9, "phase0": r["00"][1], "phase_s": r["s"][1],
                    "phase_b": r["b"][1], "tune_series": r["s"][0] / r["00"][0], "tune_bulk": r["b"][0] / r["00"][0]})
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
