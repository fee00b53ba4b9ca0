"""The filter's benches: declarations (cpelab.bench.Bench) over the decks in tb/, and their measures.

Every figure is measured on the transistor-level netlist of blocks.filter.netlist (the course's
element included through the registry) with the trimmed combined-library models of cpelab.models
(`keep=` nfet_g5v0d10v5 for the element and pfet_g5v0d10v5 for the follower).

(1) ac      tb/ac.spice     |H|, cut-off, slope, DC point at every (corner, temperature), points
                            s0 (source DC 0 V), s07 (0.7 V: series tuning), b09 (bulk 0.9 V)
(2) tune    tb/ac.spice     tt 27 C: series 0..0.7 V and bulk 0.1..0.9 V (the tuning curve)
(3) mc      tb/mc.spice     N copies of the filter in one netlist, *_mm models, fixed seed
(4) thd     tb/thd.spice    50 and 100 mV at 1 kHz, tt 27 C
(5) noise   tb/noise.spice  .noise at OUT, res_xhigh_po body noise on (rn) and as in the kit (kit)
(6) elem_hf the element's own corner bench (blocks/element/tb/ztune.spice, through the registry) at
            the filter's conditions: the element's phase over the fitted decade SLOPE_BAND, which
            the element's rows do not specify (elem_phase: 1-100 kHz) and the slope row relies on

Measures (the spec rows' definitions, spec/spec.yaml flt_*):
  pass-band gain   |H| at F_PASS, dB
  cut-off          first frequency where |H| = -3.01 dB (absolute: the design's unity pass band, so
                   the element's DC-resistance loss counts against it; README.md "Cut-off")
  slope            least-squares line of |H| dB against log10 f over SLOPE_BAND (one decade)

    python -m cpelab.bench filter [bench] [--corner ss --temp -40]
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from cpelab import bench as CB
from cpelab import blocks, spice
from cpelab.bench import Bench

from .design import Design
from .netlist import filter_netlist

TB = Path(__file__).resolve().parent / "tb"
WORK = spice.BUILD / "filter/bench"
KEEP = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
SLOPE_BAND = (10e3, 100e3)       # phase C: the top decade of the element's specified band (1-100 kHz)
NEAR_BAND = (100e3, 1e6)         # information: above the element's band
ELEM_BAND = (10e3, 100e3)        # the top decade of the element's specified band (= SLOPE_BAND)
HF_BAND = (400e3, 4e6)           # phase B's fitted decade (information; phase B's cascade was judged there)
F_PASS = 100.0
STOP_BAND = (100e3, 10e6)        # flt_stopband_floor: highest |H| from 100 kHz to the sweep's end


def vb_drive(k: str = "") -> tuple[str, str]:
    """(netlist lines, description) that drive the filter's VB pin from node vbs{k} as the element's
    own rows are specified, read from the element block's corner bench parameters:
      - an element with the limiter inside (bench parameter RVB; issue 8 / elem11): VB from an RVB-ohm
        source, nothing else on VB (its DECOUPLE parameter is a comment in the row conditions);
      - an element without it (CDEC parameter): the 10 kOhm current-limit resistor and CDEC to ground.
    An element bench with neither is an error naming the element's parameters."""
    p = blocks.get("element").benches["corners"].params
    if "RVB" in p:
        dec = str(p.get("DECOUPLE", "")).strip()
        if dec and not dec.startswith("*"):
            raise spice.SimulationError(f"element row conditions put a part on VB ({dec!r}): the filter "
                                        "follows the element's rows, which must not decouple VB")
        return (f"Rvb{k} vbs{k} vb{k} {p['RVB']}",
                f"VB from a {p['RVB']} Ohm source, no capacitor on VB (the element's limiter is on-chip)")
    if "CDEC" in p:
        return (f"Rlim{k} vbs{k} vb{k} 10k\nCdec{k} vb{k} 0 {p['CDEC']}",
                f"VB through the 10 kOhm current-limit resistor, AC-grounded by {p['CDEC']}F (bench elements, "
                "off-chip in use: the element's row conditions)")
    raise spice.SimulationError(f"the element's corner bench has neither RVB nor CDEC: {sorted(p)}")


FIXED = dict(VDD=3.3, CL="1p", RSRC=50, VBDRIVE=vb_drive()[0],
             SOLVER="* default solver")    # ".option klu" for an extracted netlist (blocks.filter.postlayout)
TT = (("tt", 27),)
SHORT = (("tt", 27), ("hh", -40), ("ll", 85))
CORNERS = ("tt", "ss", "ff", "sf", "fs", "hh", "ll")
TEMPS = (-40, 27, 85)
LONG = tuple((c, t) for c in CORNERS for t in TEMPS)
CASES = (("s0", 0.0, 0.0), ("s07", 0.7, 0.0), ("b09", 0.0, 0.9))
MC_SEED = 20261216


# ---------------------------------------------------------------------------------------------
# measurement helpers
# ---------------------------------------------------------------------------------------------

def read_h(wd: Path, name: str = "h.dat"):
    d = spice.read_table(Path(wd) / name)
    return d[:, 0], d[:, 1] + 1j * d[:, 3]


def crossing(f, g, level):
    """First frequency where g falls through `level` (log-interpolated); nan if never."""
    below = np.nonzero(g <= level)[0]
    if len(below) == 0 or below[0] == 0:
        return float("nan")
    i = below[0]
    lf = np.interp(level, [g[i], g[i - 1]], [math.log10(f[i]), math.log10(f[i - 1])])
    return float(10 ** lf)


def slope(f, g, band):
    m = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if m.sum() < 10:
        raise spice.SimulationError(f"slope band {band} has only {m.sum()} points in the sweep")
    return float(np.polyfit(np.log10(f[m]), g[m], 1)[0])


def stopband_floor(f, g, band=STOP_BAND) -> float:
    """Highest |H| (dB) over the stop band `band` (flt_stopband_floor)."""
    m = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if m.sum() < 10:
        raise spice.SimulationError(f"stop band {band} has only {m.sum()} points in the sweep")
    return float(g[m].max())


def measure_h(f, h) -> dict:
    g = 20 * np.log10(np.abs(h))
    ph = np.degrees(np.unwrap(np.angle(h)))
    gpb = float(np.interp(math.log10(F_PASS), np.log10(f), g))
    return {"gain_db": gpb, "fc": crossing(f, g, -20 * math.log10(math.sqrt(2))),
            "fc_rel": crossing(f, g, gpb - 20 * math.log10(math.sqrt(2))),
            "slope": slope(f, g, SLOPE_BAND), "slope_near": slope(f, g, NEAR_BAND),
            "slope_elem": slope(f, g, ELEM_BAND), "slope_hf": slope(f, g, HF_BAND),
            "att_100k": float(np.interp(5.0, np.log10(f), g)),
            "floor_db": stopband_floor(f, g),
            "phase_1M": float(np.interp(6.0, np.log10(f), ph))}


def measure_ac(wd: Path) -> dict:
    f, h = read_h(wd)
    m = measure_h(f, h)
    dc = spice.read_table(Path(wd) / "dc.dat")[0]
    m.update(idd_uA=float(dc[1]) * 1e6, vx=float(dc[3]), vy=float(dc[5]), vout=float(dc[7]), f=f, h=h)
    return m


def _measure_ac(b: Bench, wds) -> dict:
    """{(corner, temp, point label): figures}."""
    keys = [(c, t, p[0]) for c, t in b.conditions for _ in b.seeds for p in b.points]
    return {k: measure_ac(w) for k, w in zip(keys, wds)}


def _measure_tune(b: Bench, wds) -> list:
    return [(p[1]["VSER"], p[1]["VBULK"], measure_ac(w)) for p, w in zip(b.points, wds)]


def measure_mc(wd: Path, n: int) -> list[dict]:
    return [measure_h(*read_h(wd, f"h{k}.dat")) for k in range(n)]


def _measure_mc(b: Bench, wds) -> dict:
    n = len(b.expect)
    return {"n": n, "seed": b.seeds[0], "runs": measure_mc(wds[0], n)}


def measure_thd(wd: Path, fsig: float, nper: int = 4, nharm: int = 7) -> dict:
    d = spice.read_table(Path(wd) / "o.dat")
    t, v = d[:, 0], d[:, 1]
    t0 = t[-1] - nper / fsig
    tt = np.linspace(t0, t[-1], nper * 400, endpoint=False)
    vv = np.interp(tt, t, v)
    spec_ = np.fft.rfft(vv - vv.mean()) / len(vv) * 2
    amps = np.array([abs(spec_[nper * k]) for k in range(1, nharm + 1)])
    if not amps[0] > 0:
        raise spice.SimulationError(f"{wd}: no fundamental in the THD bench output")
    return {"fund_mV": float(amps[0] * 1e3), "thd_pct": float(100 * np.sqrt(np.sum(amps[1:] ** 2)) / amps[0]),
            "h2_pct": float(100 * amps[1] / amps[0]), "h3_pct": float(100 * amps[2] / amps[0])}


def _measure_thd(b: Bench, wds) -> list:
    return [(p[1]["VAMP"], measure_thd(w, p[1]["FSIG"])) for p, w in zip(b.points, wds)]


def measure_noise(wd: Path) -> dict:
    d = spice.read_table(Path(wd) / "vn.dat")
    f, on, inn = d[:, 0], d[:, 1], d[:, 3]
    tot = spice.read_table(Path(wd) / "vtot.dat")[0, 1]
    at = lambda x, arr: float(10 ** np.interp(math.log10(x), np.log10(f), np.log10(arr)))
    return {"f": f, "onoise": on, "out_1k_nV": at(1e3, on) * 1e9, "out_100_nV": at(100, on) * 1e9,
            "in_1k_nV": at(1e3, inn) * 1e9, "out_total_uV": float(tot) * 1e6}


def _measure_noise(b: Bench, wds) -> dict:
    return {p[0]: measure_noise(w) for p, w in zip(b.points, wds)}


# ---------------------------------------------------------------------------------------------
# declarations
# ---------------------------------------------------------------------------------------------

def _pt(vser, vbulk, label=None):
    return (label or f"s{vser:g}_b{vbulk:g}", {"VSER": vser, "VBULK": vbulk})


PROBES = {"VX": "v(x1.x)", "VY": "v(x1.a)"}     # internal nodes of the SK schematic netlist (X, A)
PROBES_CASCADE = {"VX": "v(x1.x)", "VY": "v(x1.y)"}   # the phase-B cascade
AC = Bench("ac", TB / "ac.spice", points=tuple((n, {"VSER": s, "VBULK": b}) for n, s, b in CASES),
           conditions=SHORT, params={**FIXED, **PROBES}, expect=("h.dat", "dc.dat"), timeout=180, keep=KEEP,
           rows=("flt_slope", "flt_cutoff", "flt_tune_series", "flt_tune_bulk", "flt_passband_gain", "flt_supply"),
           measure=_measure_ac, dut=filter_netlist,
           doc="|H|, cut-off, slope, DC point; source DC 0 / 0.7 V, bulk 0.9 V")

TUNE = Bench("tune", TB / "ac.spice",
             points=tuple(_pt(round(0.1 * k, 1), 0.0) for k in range(8)) +
             tuple(_pt(0.0, round(0.1 * k, 1)) for k in range(1, 10)),
             conditions=TT, params={**FIXED, **PROBES}, expect=("h.dat", "dc.dat"), timeout=180, keep=KEEP,
             measure=_measure_tune, dut=filter_netlist, doc="tuning curve: series 0..0.7 V, bulk 0.1..0.9 V")


def mc(n: int = 30, seed: int = MC_SEED) -> Bench:
    inst, wr = [], []
    for k in range(n):
        inst.append(f"Vs{k} in{k} 0 dc 0 ac 1\nVb{k} vbs{k} 0 0\n{vb_drive(str(k))[0]}\n"
                    f"CL{k} out{k} 0 $CL\nX{k} in{k} out{k} vb{k} vdd 0 frac_lpf")
        wr.append(f"wrdata h{k}.dat real(v(out{k})/v(in{k})) imag(v(out{k})/v(in{k}))")
    # INSTANCES is filled before CL and VDD (dict order of the job's parameters)
    return Bench("mc", TB / "mc.spice", points=((f"n{n}", {"INSTANCES": "\n".join(inst), "WRITES": "\n".join(wr),
                                                           "CL": FIXED["CL"], "VDD": FIXED["VDD"]}),),
                 conditions=TT, seeds=(seed,), mm=True, expect=tuple(f"h{k}.dat" for k in range(n)), timeout=400,
                 keep=KEEP, measure=_measure_mc, dut=filter_netlist, doc=f"mismatch: {n} copies, fixed seed")


def thd(amps=(0.05, 0.1), fsig=1e3, periods=8) -> Bench:
    tstop = periods / fsig
    pts = tuple((f"a{a:g}", {"VSER": 0.0, "VBULK": 0.0, "VAMP": a, "FSIG": fsig, "TSTOP": f"{tstop:g}",
                             "TSTEP": f"{1 / fsig / 400:g}"}) for a in amps)
    return Bench("thd", TB / "thd.spice", points=pts, conditions=TT, params=dict(FIXED), expect=("o.dat",),
                 timeout=300, keep=KEEP, measure=_measure_thd, dut=filter_netlist,
                 doc="THD of V(OUT), 1 kHz, 4 of 8 periods")


NOISE = Bench("noise", TB / "noise.spice",
              points=(("rn", {"VSER": 0.0, "VBULK": 0.0}, {"rnoise": True}),
                      ("kit", {"VSER": 0.0, "VBULK": 0.0}, {"rnoise": False})),
              conditions=TT, params=dict(FIXED), expect=("vn.dat", "vtot.dat"), keep=KEEP,
              measure=_measure_noise, dut=filter_netlist, doc="output noise, body noise on / kit as is")

def _measure_elem_hf(b: Bench, wds) -> list:
    """Per (corner, temp, case): min and max phase of Z over SLOPE_BAND, and over 1-100 kHz."""
    out, it = [], iter(wds)
    for c, t in b.conditions:
        for p in b.points:
            d = spice.read_table(Path(next(it)) / "z.dat")
            f, z = d[:, 0], d[:, 1] + 1j * d[:, 3]
            ph = np.degrees(np.angle(z))
            m = (f >= SLOPE_BAND[0] * (1 - 1e-9)) & (f <= SLOPE_BAND[1] * (1 + 1e-9))
            if m.sum() < 10:
                raise spice.SimulationError(f"element bench sweep does not cover {SLOPE_BAND} Hz")
            mb = (f >= 1e3 * (1 - 1e-9)) & (f <= 1e5 * (1 + 1e-9))
            out.append({"corner": c, "temp": t, "case": p[0], "ph_min": float(ph[m].min()),
                        "ph_max": float(ph[m].max()), "band_min": float(ph[mb].min()), "band_max": float(ph[mb].max())})
    return out


def elem_hf(conditions=SHORT) -> Bench:
    """The element block's own corner bench (series 0/0.7 V, bulk 0.9 V), measured over SLOPE_BAND."""
    eb = blocks.get("element").benches["corners"]
    return eb.with_(name="elem_hf", conditions=tuple(conditions), rows=("flt_elem_phase_hf",),
                    measure=_measure_elem_hf, doc="element phase over the filter's fitted decade")


MC = mc()
THD = thd()
ELEM_HF = elem_hf()
BENCHES = {b.name: b for b in (AC, TUNE, MC, THD, NOISE, ELEM_HF)}


# ---------------------------------------------------------------------------------------------
# one-run helpers (tests, lab 07 grader)
# ---------------------------------------------------------------------------------------------

def run(jobs, workers=None, log=None) -> list[Path]:
    return CB.run(list(jobs), root=WORK, workers=workers, log=log)


def ac_job(corner="tt", temp=27, vser=0.0, vbulk=0.0, fault=None, ra_factor=1.29, d: Design | None = None,
           tag="", full_lib=False, **params):
    """One AC run (a cpelab.bench.Job) of the filter designed by `d` (default: the design), or of a
    planted-fault variant."""
    dut = filter_netlist(d, fault, ra_factor)
    label = f"s{vser:g}_b{vbulk:g}{'_' + fault if fault else ''}{'_full' if full_lib else ''}"
    if isinstance(d, Design):          # the phase-B cascade: its own internal node names
        params = {**PROBES_CASCADE, **params}
    b = AC.with_(points=((label, {"VSER": vser, "VBULK": vbulk, **params}),), conditions=((corner, temp),))
    j = b.jobs(dut=dut, tag=tag)[0]
    if full_lib:
        j.full_lib = True
        j.timeout = 240
    return j


def ac(corner="tt", temp=27, vser=0.0, vbulk=0.0, fault=None, ra_factor=1.29, d=None, tag="") -> dict:
    return measure_ac(run([ac_job(corner, temp, vser, vbulk, fault, ra_factor, d, tag)])[0])


def print_bench(name: str, m) -> None:
    """Command-line summary (python -m cpelab.bench filter NAME)."""
    if name == "ac":
        for (c, t, lab), x in m.items():
            print(f"{c} {t} C {lab}: gain {x['gain_db']:.3f} dB, fc {x['fc'] / 1e3:.3f} kHz, slope "
                  f"{x['slope']:.2f} dB/dec ({SLOPE_BAND[0] / 1e3:g} k-{SLOPE_BAND[1] / 1e6:g} M), "
                  f"10-100 kHz {x['slope_elem']:.2f}, IDD {x['idd_uA']:.2f} uA")
    elif name == "tune":
        for vs, vb, x in m:
            print(f"series {vs:.1f} V bulk {vb:.1f} V: fc {x['fc'] / 1e3:.3f} kHz, V(X) {x['vx']:.3f} V")
    elif name == "mc":
        fc = np.array([x["fc"] for x in m["runs"]]) / 1e3
        print(f"seed {m['seed']}, {m['n']} samples: fc mean {fc.mean():.3f} kHz, sigma {fc.std(ddof=1):.3f} kHz")
    elif name == "thd":
        for a, x in m:
            print(f"{a * 1e3:.0f} mV: THD {x['thd_pct']:.4f} %")
    elif name == "elem_hf":
        for x in m:
            print(f"{x['corner']} {x['temp']} C {x['case']}: element phase {x['ph_min']:.2f}..{x['ph_max']:.2f} deg "
                  f"over {SLOPE_BAND[0] / 1e3:g} kHz-{SLOPE_BAND[1] / 1e6:g} MHz")
    elif name == "noise":
        for k, x in m.items():
            print(f"{k}: out 1 kHz {x['out_1k_nV']:.1f} nV/rtHz, total {x['out_total_uV']:.2f} uV rms")
    else:
        print(m)
