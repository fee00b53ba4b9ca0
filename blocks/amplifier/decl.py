"""The amplifier's benches as cpelab.bench declarations (the house runner's `Bench`).

Every declaration is built from the same amplifier job builder the datasheet uses
(blocks.amplifier.benches.Job: deck placeholders, clocks, source, the amplifier's own model file),
so `python -m cpelab.bench amplifier <bench>` runs exactly the datasheet's deck.  Monte Carlo
benches declare their seeds (one job per seed: `setseed $SEED`, `reset`, `tran`).

    python -m cpelab.bench amplifier                    # list
    python -m cpelab.bench amplifier gain --corner ss --temp -40
    python -m cpelab.blocks amplifier netlist           # xschem netlists into build/amplifier/netlist/
"""
from __future__ import annotations

import sys

import numpy as np

from cpelab.bench import Bench

from . import benches as b
from . import models

TSTOP = b.T_SETTLE + 1e-3
DM = {"DMP": f"sin(0 {5e-3 / 2:g} {b.F_SIG:g})", "DMN": f"sin(0 {-5e-3 / 2:g} {b.F_SIG:g})"}
CM = {"CMSRC": f"sin(0 0.1 {b.F_SIG:g})"}
SEED_RUN = f"setseed $SEED\nreset\n{b.tran(TSTOP, 'mc.dat', b.VEC)}"


def _params(**kw) -> dict:
    p = b.Job(tag="decl", run=kw.pop("run", ""), **kw).params_all()
    p.pop("TEMP", None)
    p["TITLE"] = "declared bench"
    return p


def _model(linear_r=None):
    return lambda corner, mm: models.model_file(corner, mm, b.LINEAR_R if linear_r is None else linear_r,
                                                clock_fets=b.CLOCK_SOURCE in b.BLOCK_SOURCES)


def _gain(bench, wds):
    return {"runs": [b.gain_figures(b.read(wd / "g.dat", TSTOP)) | {"cond": c}
                     for c, wd in zip(bench.conditions, wds)]}


def _mc(bench, wds):
    runs = [b.cm_figures(b.read(wd / "mc.dat", TSTOP), 0.1) | {"seed": s} for s, wd in zip(bench.seeds, wds)]
    return {"runs": runs, "offset": b.mc_stat([r["offset_uV"] for r in runs]),
            "cmrr_min_dB": min(r["cmrr_dB"] for r in runs)}


def _noise(bench, wds):
    from cpelab import spice
    d = spice.read_table(wds[0] / "noise.dat")
    f, s = d[:, 0], d[:, 1] ** 2
    band = (f >= 100) & (f <= 1000)
    return {"band_nV": float(np.sqrt(np.mean(s[band])) * 1e9)}


def _bench(name, deck, run, measure, rows, doc, seeds=(None,), mm=False, conditions=(("tt", 27),),
           expect=(), linear_r=None, timeout=600, **kw) -> Bench:
    p = _params(run=run, **kw)
    return Bench(name=name, deck=b.TB / deck, params=p, conditions=conditions, seeds=seeds, mm=mm,
                 rows=rows, expect=expect, timeout=timeout, keep=models.FETS, model=_model(linear_r),
                 measure=measure, dut=b.amp_netlist, doc=doc)


BENCHES = {x.name: x for x in (
    _bench("gain", "chopped.spice", b.tran(TSTOP, "g.dat", b.VEC), _gain, ("amp_gain", "amp_gain_error", "amp_zin"),
           "chopped transient at 3.3 V, 5 mV at 1 kHz, 1 kOhm source: gain, offset, ripple, I(AVDD), Zin",
           conditions=(("tt", 27), ("ss", -40), ("ff", 85)), expect=("g.dat",), params=DM),
    _bench("mc", "chopped.spice", SEED_RUN, _mc, ("amp_offset", "amp_cmrr"),
           "Monte Carlo (mm sections), zero input, 0.1 V common-mode sine at 1 kHz: offset, CMRR",
           seeds=tuple(range(1, 9)), mm=True, expect=("mc.dat",), params=CM),
    _bench("mc_element", "chopped.spice", SEED_RUN, _mc, ("amp_offset_electrode",),
           "as mc, with the element as source in each leg", seeds=(1, 2, 3), mm=True, expect=("mc.dat",),
           params=CM, src="element"),
    _bench("noise", "noise.spice", "", _noise, ("amp_noise",),
           "static .noise (switches held), 1 kOhm source: input-referred PSD, 100 Hz-1 kHz mean",
           expect=("noise.dat", "ac.dat")),
)}


def print_bench(name: str, m: dict) -> None:
    if name == "gain":
        for r in m["runs"]:
            print(f"{r['cond']}: gain {r['gain']:.3f}, offset {r['offset_uV']:.2f} uV, ripple {r['ripple_mV']:.1f} mV, "
                  f"I(AVDD) {r['idd_uA']:.1f} uA")
    elif name.startswith("mc"):
        for r in m["runs"]:
            print(f"seed {r['seed']}: offset {r['offset_uV']:.2f} uV, CMRR {r['cmrr_dB']:.1f} dB")
        o = m["offset"]
        print(f"|mean| + 3 sigma {o['mean_abs_3s']:.2f} uV over {o['n']} seeds; worst CMRR {m['cmrr_min_dB']:.1f} dB")
    else:
        print(m)


def main(argv=None) -> int:
    """`python -m cpelab.blocks amplifier netlist`: write the simulation and LVS netlists."""
    print(b.amp_netlist())
    print(b.amp_netlist(lvs=True))
    return 0


if __name__ == "__main__":
    sys.exit(main())
