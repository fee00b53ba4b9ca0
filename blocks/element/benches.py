"""The element's benches: declarations (cpelab.bench.Bench) over the decks in tb/, and their measure
functions.  Conditions of every judged row (issue 8, ROW_CONDITIONS): RET at 0 V; the VB pin driven
from a 50 Ohm source with no capacitor on VB (the bulk current limiter is part of the block); the
load at IN the sizing was fitted with (1 pF: amplifier input + routing); the drive straight on IN;
DNW at 1.8 V.  The sizing's C_LOAD and R_VB_SOURCE are used so that a change flows through.

(1) impedance  tb/zac.spice    AC current drive 100 Hz-10 MHz: |Z|, phase, Ca(f), geometric-mean Ca
               over 1-100 kHz, worst in-band phase, the contiguous band around 10 kHz where the phase
               stays inside elem_phase; information points "dec" (1 uF bench capacitor VB-RET) and
               "pad" (through a pad: 200 Ohm in series, 1 pF at the pad, as paper 000 simulates).
(2) series     tb/ztune.spice  series-bias tuning, DC 0..0.7 V on IN (8 steps), bulk 0 V.
(3) bulk       tb/ztune.spice  bulk tuning 0..0.9 V on the VB pin from 50 Ohm, series 0 V; DC bulk
               current and p-well voltage (the block's internal PW net behind the limiter).
(4) corners    tb/ztune.spice  at every (corner, temperature): series 0 and 0.7 V, bulk 0.9 V.
               Corners are the combined library's sections (cpelab.models.CORNERS); cross corners
               a+b (FET corner a with R/C corner b) in the long form.
(5) mc         tb/zmc.spice    N copies of the element in one netlist with the *_mm section: each copy
               draws its own mismatch when the netlist is parsed; fixed, reported seed.  Each copy has
               its own load, VB source and limiter; per sample the in-band phase minimum and maximum.
(6) thd        tb/thd.spice    THD of the current at 10 kHz, 50/100/200 mV on 0 and 0.7 V bias.
(7) noise      tb/noise.spice  open-circuit noise density against sqrt(4kT Re Z), kit model as is and
               with the res_xhigh_po body's noisy=1 flag (cpelab.models, rnoise=True).

    python -m cpelab.bench element [bench] [--corner ss --temp -40]
"""
from __future__ import annotations

import itertools
import re
from pathlib import Path

import numpy as np

from cpelab import spec, spice
from cpelab.bench import Bench

from .netlists import netlist
from .sizing import C_LOAD, R_VB_SOURCE

TB = Path(__file__).resolve().parent / "tb"
A = 0.5
BAND = (1e3, 100e3)
K = 1.380649e-23
SEED = 20240611
TT = (("tt", 27),)


def pwell_probe(dut) -> str:
    """The p-well voltage as ngspice names it in a bench that instantiates the element as X1: the
    block's PW net (behind the limiter) when its netlist has one, else the VB pin (a netlist without
    the limiter, e.g. an extraction of an older layout)."""
    try:
        text = Path(dut).read_text()
    except (OSError, TypeError):
        return "v(vb)"
    return "v(x1.pw)" if re.search(r"^[^*].*\sPW(\s|$)", text, re.M | re.I) else "v(vb)"


# conditions of every judged row (see the module text)
ROW_CONDITIONS = {"RVB": f"{R_VB_SOURCE:g}", "DECOUPLE": "* no capacitor on VB",
                  "FRONT": "Vfront drv in 0", "LOAD": f"Cload in ret {C_LOAD:g}", "VPW": pwell_probe,
                  "SOLVER": "* default sparse solver"}
# the R+C extracted netlists (~6e4 R, ~4e4 C): ngspice's KLU solver, same figures (kit-notes: 1.3e-5
# relative on the element's R+C AC bench), ~5x faster
KLU = {"SOLVER": ".option klu"}
# information only, beside the rows
PAD = {"FRONT": "Rpad drv in 200\nCpad drv ret 1p"}
DECOUPLED = {"DECOUPLE": "Cdec vb ret 1u"}
FIXED = ROW_CONDITIONS


# ---------------------------------------------------------------------------------------------
# measurement helpers
# ---------------------------------------------------------------------------------------------

def read_z(wd: Path, name: str = "z.dat") -> tuple[np.ndarray, np.ndarray]:
    d = spice.read_table(Path(wd) / name)
    return d[:, 0], d[:, 1] + 1j * d[:, 3]


def band_mask(f, band=BAND):
    return (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))


def ca_of(f, z, a=A):
    return 1.0 / (np.abs(z) * (2 * np.pi * f) ** a)


def ca_mean(f, z, band=BAND):
    """Geometric-mean Ca over the band, nF/s^0.5."""
    m = band_mask(f, band)
    return float(np.exp(np.mean(np.log(ca_of(f[m], z[m])))) * 1e9)


def phase_deg(z):
    return np.degrees(np.angle(z))


def worst_phase(f, z, band=BAND, target=-90 * A):
    """The in-band phase farthest from the target (deg, signed value, not the error)."""
    m = band_mask(f, band)
    ph = phase_deg(z[m])
    return float(ph[np.argmax(np.abs(ph - target))])


def phase_band(f, z, lo=-49.0, hi=-41.0, around=10e3):
    """Contiguous frequency range around `around` where lo <= phase <= hi (Hz, Hz)."""
    ph = phase_deg(z)
    ok = (ph >= lo) & (ph <= hi)
    i = int(np.argmin(np.abs(f - around)))
    if not ok[i]:
        return float("nan"), float("nan")
    a = i
    while a > 0 and ok[a - 1]:
        a -= 1
    b = i
    while b < len(f) - 1 and ok[b + 1]:
        b += 1
    return float(f[a]), float(f[b])


def read_dc(wd) -> tuple[float, float]:
    """(bulk current into VB in A, p-well voltage in V) from a ztune run."""
    d = spice.read_table(Path(wd) / "dc.dat").ravel()
    return float(d[1]), float(d[3])


# ---------------------------------------------------------------------------------------------
# (1) impedance
# ---------------------------------------------------------------------------------------------

def impedance_one(wd) -> dict:
    f, z = read_z(wd)
    row = spec.load()["elem_phase"]
    lo, hi = phase_band(f, z, row.lo, row.hi)
    return {"f": f, "z": z, "mag": np.abs(z), "phase": phase_deg(z), "ca_f": ca_of(f, z) * 1e9,
            "ca": ca_mean(f, z), "worst_phase": worst_phase(f, z), "band_lo": lo, "band_hi": hi}


def _measure_impedance(b: Bench, wds) -> dict:
    """{(corner, temp, point label): figures}."""
    keys = [(c, t, p[0]) for c, t in b.conditions for _ in b.seeds for p in b.points]
    return {k: impedance_one(w) for k, w in zip(keys, wds)}


def impedance(info: bool = True) -> Bench:
    """Point "" at the row conditions; information points "dec" (1 uF on VB) and "pad" if asked."""
    pts = (("", {}),) + ((("dec", dict(DECOUPLED)), ("pad", dict(PAD))) if info else ())
    return Bench("impedance", TB / "zac.spice", points=pts, conditions=TT, params=dict(FIXED), expect=("z.dat",),
                 rows=("elem_ca_nominal", "elem_phase"), measure=_measure_impedance, dut=netlist,
                 doc="Z by AC current drive at the row conditions; 'dec': 1 uF on VB, 'pad': through a pad")


IMPEDANCE = impedance()
IMPEDANCE_ROW = impedance(info=False)

# ---------------------------------------------------------------------------------------------
# (2) series and (3) bulk tuning sweeps, tt 27 C
# ---------------------------------------------------------------------------------------------

VSER = tuple(round(v, 3) for v in np.linspace(0.0, 0.7, 8))
VBULK = tuple(round(v, 3) for v in np.linspace(0.0, 0.9, 10))


def _measure_series(b: Bench, wds) -> dict:
    zs = [read_z(w) for w in wds]
    ca = np.array([ca_mean(f, z) for f, z in zs])
    ph = np.array([worst_phase(f, z) for f, z in zs])
    v = np.array([p[1]["VSER"] for p in b.points])
    return {"v": v, "ca": ca, "worst_phase": ph, "ratio": float(ca[-1] / ca[0]), "z": zs}


def _measure_bulk(b: Bench, wds) -> dict:
    zs = [read_z(w) for w in wds]
    ca = np.array([ca_mean(f, z) for f, z in zs])
    dc = np.array([read_dc(w) for w in wds])
    v = np.array([p[1]["VBULK"] for p in b.points])
    return {"v": v, "ca": ca, "worst_phase": np.array([worst_phase(f, z) for f, z in zs]),
            "ratio": float(ca[-1] / ca[0]), "i_ua": dc[:, 0] * 1e6, "vpw": dc[:, 1]}


def series(volts=VSER) -> Bench:
    return Bench("series", TB / "ztune.spice", points=tuple((f"{v:g}", {"VSER": v, "VBULK": 0}) for v in volts),
                 conditions=TT, params=dict(FIXED), expect=("z.dat", "dc.dat"), rows=("elem_tune_series",),
                 measure=_measure_series, dut=netlist, doc="Ca(V) for 0..0.7 V series bias, bulk 0 V")


def bulk(volts=VBULK) -> Bench:
    return Bench("bulk", TB / "ztune.spice", points=tuple((f"{v:g}", {"VSER": 0, "VBULK": v}) for v in volts),
                 conditions=TT, params=dict(FIXED), expect=("z.dat", "dc.dat"),
                 rows=("elem_tune_bulk", "elem_bulk_current"), measure=_measure_bulk, dut=netlist,
                 doc="Ca(V), bulk current, p-well voltage for 0..0.9 V on the VB pin from 50 Ohm")


SERIES = series()
BULK = bulk()

# ---------------------------------------------------------------------------------------------
# (4) corners and temperature
# ---------------------------------------------------------------------------------------------

CORNERS = ("tt", "ss", "ff", "sf", "fs", "hh", "ll")
CROSS = ("ss+hh", "ff+ll", "ss+ll", "ff+hh")
TEMPS = (-40, 27, 85)
SHORT = (("tt", 27), ("ss", -40), ("ll", -40), ("ff", 85), ("hh", 85))
CASES = (("s0", 0.0, 0.0), ("s07", 0.7, 0.0), ("b09", 0.0, 0.9))


def conditions(short=False, cross=False):
    if short:
        return list(SHORT)
    cs = list(CORNERS) + (list(CROSS) if cross else [])
    return list(itertools.product(cs, TEMPS))


def _measure_corners(b: Bench, wds) -> list[dict]:
    rows, it = [], iter(wds)
    for corner, temp in b.conditions:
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


CORNER_CASES = Bench("corners", TB / "ztune.spice",
                     points=tuple((n, {"VSER": vs, "VBULK": vb}) for n, vs, vb in CASES),
                     conditions=tuple(SHORT), params=dict(FIXED), expect=("z.dat", "dc.dat"),
                     rows=("elem_phase", "elem_ca_nominal", "elem_tune_series", "elem_tune_bulk",
                           "elem_bulk_current"),
                     measure=_measure_corners, dut=netlist,
                     doc="series 0/0.7 V and bulk 0.9 V at every corner x temperature")

# ---------------------------------------------------------------------------------------------
# (5) Monte Carlo mismatch
# ---------------------------------------------------------------------------------------------


def _measure_mc(b: Bench, wds) -> dict:
    n = len(b.expect)
    zs = [read_z(wds[0], f"z{k}.dat") for k in range(n)]
    ca = np.array([ca_mean(f, z) for f, z in zs])
    ph = np.array([worst_phase(f, z) for f, z in zs])
    # per sample both in-band extremes: the ladder ripples on both sides of -45 deg, so the one
    # "farthest" from -45 deg flips between the two with mismatch (a bimodal statistic)
    ph_min = np.array([phase_deg(z[band_mask(f)]).min() for f, z in zs])
    ph_max = np.array([phase_deg(z[band_mask(f)]).max() for f, z in zs])
    return {"n": n, "seed": b.seeds[0], "ca": ca, "worst_phase": ph, "ph_min": ph_min, "ph_max": ph_max,
            "ca_mean": float(ca.mean()),
            "ca_sigma": float(ca.std(ddof=1)) if n > 1 else 0.0, "z": zs}


def mc(n: int = 30, seed: int = SEED) -> Bench:
    """n copies of the element in one netlist, one seed (long form 30, CI 5)."""
    inst = "\n".join(f"Iin{k} 0 in{k} dc 0 ac 1\nCload{k} in{k} ret {C_LOAD:g}\nVbulk{k} vbs{k} 0 0\n"
                     f"Rvb{k} vbs{k} vb{k} {R_VB_SOURCE:g}\nX{k} in{k} ret vb{k} dnw cpe_element" for k in range(n))
    wr = "\n".join(f"wrdata z{k}.dat real(v(in{k})) imag(v(in{k}))" for k in range(n))
    return Bench("mc", TB / "zmc.spice", points=((f"n{n}", {"INSTANCES": inst, "WRITES": wr}),),
                 conditions=TT, seeds=(seed,), mm=True, expect=tuple(f"z{k}.dat" for k in range(n)),
                 timeout=300, rows=(), measure=_measure_mc, dut=netlist, doc="mismatch: n copies, fixed seed")


# ---------------------------------------------------------------------------------------------
# (6) distortion
# ---------------------------------------------------------------------------------------------

AMPS = (0.05, 0.1, 0.2)
BIAS = (0.0, 0.7)
F0 = 10e3


def thd_of(wd, f0=F0, periods=5, nharm=9) -> float:
    d = spice.read_table(Path(wd) / "i.dat")
    t, i = d[:, 0], d[:, 1]
    t_end = t[-1]
    m = t >= t_end - periods / f0 - 1e-12
    tt, ii = t[m][:-1], i[m][:-1]
    dt = np.median(np.diff(tt))
    n = len(ii)
    spec_ = np.abs(np.fft.rfft(ii - ii.mean())) / n
    k0 = int(round(f0 * n * dt))
    fund = spec_[k0]
    harm = np.sqrt(sum(spec_[k0 * h] ** 2 for h in range(2, nharm + 1) if k0 * h < len(spec_)))
    return float(100 * harm / fund)


def _measure_thd(b: Bench, wds) -> dict:
    return {(p[1]["VSER"], p[1]["VAMP"]): thd_of(w) for p, w in zip(b.points, wds)}


def thd(amps=AMPS, bias=BIAS) -> Bench:
    return Bench("thd", TB / "thd.spice",
                 points=tuple((f"{v:g}_{a:g}", {"VSER": v, "VAMP": a}) for v in bias for a in amps),
                 conditions=TT, params=dict(FIXED), expect=("i.dat",), timeout=300, measure=_measure_thd, dut=netlist,
                 doc="THD of the current at 10 kHz")


# ---------------------------------------------------------------------------------------------
# (7) noise
# ---------------------------------------------------------------------------------------------

def _measure_noise(b: Bench, wds) -> dict:
    temp = b.conditions[0][1]
    out = {}
    for key, wd in zip(("kit", "noisy"), wds):
        f, z = read_z(wd)
        vn = spice.read_table(Path(wd) / "vn.dat")[:, 1]
        ref = np.sqrt(4 * K * (temp + 273.15) * z.real)
        out[key] = {"f": f, "vn": vn, "ref": ref, "ratio": vn / ref}
    return out


def noise_at(d, f0):
    return float(np.interp(np.log10(f0), np.log10(d["f"]), d["vn"]))


NOISE = Bench("noise", TB / "noise.spice", points=(("kit", {}, {"rnoise": False}), ("rn", {}, {"rnoise": True})),
              conditions=TT, params=dict(FIXED), expect=("z.dat", "vn.dat"), measure=_measure_noise, dut=netlist,
              doc="noise density vs sqrt(4kT Re Z), kit model and noisy body")

BENCHES = {b.name: b for b in (IMPEDANCE, SERIES, BULK, CORNER_CASES, mc(), thd(), NOISE)}


def print_bench(name: str, m) -> None:
    """Command-line summary of one bench's figures (python -m cpelab.bench element NAME)."""
    if name == "impedance":
        for (c, t, lab), x in m.items():
            print(f"{c} {t} C {lab or 'row conditions'}: Ca (1-100 kHz geometric mean) = {x['ca']:.3f} nF/s^0.5; "
                  f"worst in-band phase = {x['worst_phase']:.2f} deg; phase within limits from "
                  f"{x['band_lo']:.0f} Hz to {x['band_hi']:.0f} Hz")
    elif name == "series":
        for v, c, p in zip(m["v"], m["ca"], m["worst_phase"]):
            print(f"V_series = {v:.2f} V: Ca = {c:.3f} nF/s^0.5, worst in-band phase {p:.2f} deg")
        print(f"ratio Ca(0.7)/Ca(0) = {m['ratio']:.3f}")
    elif name == "bulk":
        for v, c, i, p in zip(m["v"], m["ca"], m["i_ua"], m["vpw"]):
            print(f"V_bulk = {v:.2f} V: Ca = {c:.3f} nF/s^0.5, I_bulk = {i:.2f} uA, p-well at {p:.3f} V")
        print(f"ratio Ca(0.9)/Ca(0) = {m['ratio']:.3f}")
    elif name == "corners":
        print("corner  T[C]  Ca(0) Ca(0.7) ratio  ph(0)  ph(0.7)  Ca(b0.9) ratio_b  I_b[uA]")
        for r in m:
            print(f"{r['corner']:6s} {r['temp']:5.0f} {r['ca_s0']:6.3f} {r['ca_s07']:6.3f} {r['ratio_series']:5.3f} "
                  f"{r['ph_s0']:7.2f} {r['ph_s07']:7.2f} {r['ca_b09']:7.3f} {r['ratio_bulk']:6.3f} {r['i_bulk_ua']:7.2f}")
    elif name == "mc":
        print(f"seed {m['seed']}, {m['n']} samples: Ca mean {m['ca_mean']:.4f} nF/s^0.5, sigma {m['ca_sigma']:.4f} "
              f"({100 * m['ca_sigma'] / m['ca_mean']:.3f} %); in-band phase minimum {m['ph_min'].min():.2f} .. "
              f"{m['ph_min'].max():.2f} deg, maximum {m['ph_max'].min():.2f} .. {m['ph_max'].max():.2f} deg")
    elif name == "thd":
        for (v, a), x in m.items():
            print(f"bias {v:.1f} V, {1e3 * a:.0f} mV: THD of the current = {x:.3f} %")
    elif name == "noise":
        for f0 in (1e3, 10e3, 100e3):
            print(f"{f0 / 1e3:5.0f} kHz: 4kTRe(Z) -> {np.interp(f0, m['kit']['f'], m['kit']['ref']) * 1e9:7.1f} nV/rtHz; "
                  f"kit model {noise_at(m['kit'], f0) * 1e9:7.2f}; with noisy body {noise_at(m['noisy'], f0) * 1e9:7.1f}")
    else:
        print(m)
