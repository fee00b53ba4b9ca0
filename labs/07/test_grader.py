"""Lab 07 grader: the order-1.5 filter's closed form, cut-off and design, then the student's
component values simulated in the transistor-level filter (blocks/filter) and judged against the
course's flt_* rows.

Run:  pytest labs/07 [--submission FOLDER]   (default: the stub; 'reference' for our solution)
The student's lpf.py never runs in this process: conftest.py runs it once in the sandbox
(cpelab.sandbox: own temp folder, no network, uid 65534, wall-time and memory limits) on the calls
below, and this file judges the numbers it returned; the transistor-level simulation of the
student's Ra and Rb runs here, on numbers only.
"""
import math
import os

import numpy as np
import pytest

from blocks.filter import benches as B
from blocks.filter.design import Design, measured_ca
from cpelab.spec import load as load_spec

ROWS = load_spec()
CB_TOTAL = 11e-12            # the block's Cb (10 pF MIM) + the 1 pF load it is specified into
CASES = [  # (Ra ohm, Ca F/s^0.5, Rb ohm, Cb F)
    (269e3, 10e-9, 658e3, 11e-12), (100e3, 10e-9, 1e6, 5e-12), (500e3, 20e-9, 200e3, 30e-12),
    (50e3, 5e-9, 2e6, 2e-12)]
DESIGN_CASES = [(5e3, 10e-9, 11e-12), (2e3, 10e-9, 20e-12), (10e3, 20e-9, 5e-12), (20e3, 5e-9, 11e-12)]


def fail(msg):
    pytest.fail(msg, pytrace=False)


def h_ref(f, ra, ca, rb, cb):
    s = 2j * math.pi * np.asarray(f, float)
    return 1 / (1 + ra * ca * np.sqrt(s)) / (1 + s * rb * cb)


def f3_ref(ra, ca, rb, cb):
    f = np.logspace(0, 8, 80001)
    g = np.abs(h_ref(f, ra, ca, rb, cb))
    i = int(np.nonzero(g <= 2 ** -0.5)[0][0])
    return float(np.exp(np.interp(-0.5 * math.log(2), np.log([g[i], g[i - 1]]), np.log([f[i], f[i - 1]]))))


F_CF = [float(x) for x in np.logspace(1, 7, 61)]
F_ORDER = [float(x) for x in np.logspace(7, 9, 41)]
BAD = [("fc = 0", (0.0, 10e-9, 11e-12)), ("negative Ca", (5e3, -1e-9, 11e-12)), ("Cb = 0", (5e3, 10e-9, 0.0))]
SIM_CA = measured_ca()


def calls_for(item):
    """The calls each test needs (the sandbox runs their union once)."""
    p = getattr(item, "callspec", None)
    p = p.params if p else {}
    name = item.originalname
    if name == "test_closed_form":
        return [{"id": f"cf:{p['case']}", "fn": "closed_form", "args": [F_CF, *p["case"]], "array_arg": 0}]
    if name == "test_closed_form_has_order_1_5":
        return [{"id": "cfo", "fn": "closed_form", "args": [F_ORDER, *CASES[0]], "array_arg": 0}]
    if name == "test_cutoff":
        return [{"id": f"co:{p['case']}", "fn": "cutoff", "args": list(p["case"])}]
    if name == "test_design":
        return [{"id": f"de:{p['case']}", "fn": "design", "args": list(p["case"])}]
    if name == "test_simulated_filter_meets_the_rows":
        return [{"id": "sim", "fn": "design", "args": [5e3, SIM_CA, CB_TOTAL]}]
    if name == "test_bad_input_raises":
        return [{"id": f"bad:{p['why']}", "fn": "design", "args": list(p["args"])}]
    return []


def answer(answers, cid, what):
    """The submission's answer to one call; fails with the reason if there is none."""
    if answers["import_error"]:
        fail(f"lpf.py: {answers['import_error']}")
    a = answers["answers"].get(cid)
    if a is None:
        fail(answers["stopped"] or f"{what}: your lpf.py gave no answer (did it exit early?)")
    if a.get("missing"):
        fail(f"{what}: lpf.py has no such function")
    if a.get("raised") == "NotImplementedError":
        fail(f"{what}: {what.split('(')[0]}() is not implemented yet")
    return a


def value(answers, cid, what):
    a = answer(answers, cid, what)
    if "raised" in a:
        fail(f"{what} raised {a['raised']}: {a['msg']}")
    return a["value"]


def as_number(v):
    if isinstance(v, float):
        return complex(v)
    if isinstance(v, dict) and isinstance(v.get("re"), float) and isinstance(v.get("im"), float):
        return complex(v["re"], v["im"])
    return None


def as_array(v):
    if isinstance(v, dict) and "list" in v:
        out = [as_number(x) for x in v["list"]]
        if all(x is not None for x in out):
            return np.array(out, complex)
    return None


def as_dict(v):
    return v["dict"] if isinstance(v, dict) and "dict" in v else None


@pytest.mark.parametrize("case", CASES, ids=[f"Ra{c[0]:g}_Ca{c[1]:g}_Rb{c[2]:g}_Cb{c[3]:g}" for c in CASES])
def test_closed_form(answers, case):
    f = np.array(F_CF)
    h = as_array(value(answers, f"cf:{case}", f"closed_form{case}"))
    if h is None or h.shape != f.shape:
        fail(f"closed_form(array of {f.size}) returned {'no array' if h is None else f'shape {h.shape}'}; "
             "it must work on numpy arrays")
    ref = h_ref(f, *case)
    err = np.abs(h / ref - 1)
    i = int(np.argmax(err))
    if err[i] > 1e-4:
        fail(f"closed_form{case} at {f[i]:.4g} Hz: |H| {20 * np.log10(abs(h[i])):.2f} dB, phase "
             f"{np.degrees(np.angle(h[i])):.1f} deg; expected {20 * np.log10(abs(ref[i])):.2f} dB, "
             f"{np.degrees(np.angle(ref[i])):.1f} deg")


def test_closed_form_has_order_1_5(answers):
    """Far above both corners the slope must be -30 dB/dec and the phase -135 deg."""
    f = np.array(F_ORDER)
    h = as_array(value(answers, "cfo", f"closed_form{CASES[0]}"))
    if h is None or h.shape != f.shape:
        fail("closed_form must return an array of the frequencies' shape")
    slope = float(np.polyfit(np.log10(f), 20 * np.log10(np.abs(h)), 1)[0])
    if abs(slope + 30) > 0.5:
        fail(f"closed_form: stop-band slope {slope:.2f} dB/dec over 10 MHz-1 GHz, expected -30 dB/dec "
             f"(order 1.5; an integer-order capacitor in place of the element gives -40)")
    ph = float(np.degrees(np.angle(h[-1])))
    if abs(ph + 135) > 2:
        fail(f"closed_form: phase {ph:.1f} deg at 1 GHz, expected -135 deg")


@pytest.mark.parametrize("case", CASES, ids=[f"Ra{c[0]:g}_Ca{c[1]:g}_Rb{c[2]:g}_Cb{c[3]:g}" for c in CASES])
def test_cutoff(answers, case):
    got = as_number(value(answers, f"co:{case}", f"cutoff{case}"))
    if got is None or got.imag != 0:
        fail(f"cutoff{case} must return a number (Hz)")
    got = got.real
    ref = f3_ref(*case)
    if not abs(got / ref - 1) < 0.005:
        fail(f"cutoff{case} = {got:.5g} Hz, expected {ref:.5g} Hz +-0.5 % (off by {100 * (got / ref - 1):+.2f} %)")


@pytest.mark.parametrize("case", DESIGN_CASES, ids=[f"fc{c[0]:g}_Ca{c[1]:g}_Cb{c[2]:g}" for c in DESIGN_CASES])
def test_design(answers, case):
    fc, ca, cb = case
    out = as_dict(value(answers, f"de:{case}", f"design{case}"))
    if out is None or not {"Ra", "Rb"} <= set(out) or as_number(out["Ra"]) is None or as_number(out["Rb"]) is None:
        fail(f"design{case} must return a dict with numbers Ra, Rb")
    ra, rb = as_number(out["Ra"]).real, as_number(out["Rb"]).real
    if not (ra > 0 and rb > 0 and math.isfinite(ra) and math.isfinite(rb)):
        fail(f"design{case}: Ra and Rb must be positive, got Ra={ra}, Rb={rb}")
    fa = 1 / (2 * math.pi * (ra * ca) ** 2)
    fb = 1 / (2 * math.pi * rb * cb)
    if abs(fa / fb - 1) > 0.01:
        fail(f"design{case}: the corners differ: f_a = {fa:.5g} Hz (half-order), f_b = {fb:.5g} Hz "
             f"(first-order); they must be equal within 1 %")
    f3 = f3_ref(ra, ca, rb, cb)
    if abs(f3 / fc - 1) > 0.01:
        fail(f"design{case}: Ra = {ra:.5g} ohm, Rb = {rb:.5g} ohm give a -3 dB cut-off of {f3:.5g} Hz, "
             f"asked {fc:g} Hz ({100 * (f3 / fc - 1):+.1f} %, allowed +-1 %)")


@pytest.fixture(scope="module")
def simulated(answers):
    ca = SIM_CA
    out = as_dict(value(answers, "sim", "design(5 kHz, the element's measured Ca, 11 pF)"))
    if out is None or as_number(out.get("Ra")) is None or as_number(out.get("Rb")) is None:
        fail("design() must return a dict with numbers Ra, Rb")
    ra, rb = as_number(out["Ra"]).real, as_number(out["Rb"]).real
    if not (1e3 < ra < 1e8 and 1e3 < rb < 1e8):
        fail(f"design(5 kHz): Ra = {ra:g}, Rb = {rb:g} ohm cannot be drawn as res_xhigh_po (1 kOhm-100 MOhm)")
    fa = 1 / (2 * math.pi * (ra * ca) ** 2)
    d = Design(1.5, 5e3, ca, 1.0, fa, 1 / (2 * math.pi * rb * CB_TOTAL), ra, rb, 10e-12, 1e-12)
    tag = f"lab07_{os.getpid()}_"
    try:
        return B.ac(d=d, tag=tag), ra, rb
    except Exception as exc:  # the simulator's error names the deck and the log
        fail(f"simulating the filter with Ra = {ra:g}, Rb = {rb:g} ohm failed: {exc}")


# Lab 07 teaches the phase-B cascade (Ra, element, follower, Rb/Cb).  The block's flt_* rows now
# describe the phase-C Sallen-Key section (slope over 10-100 kHz, relative cut-off 1.9-3.8 kHz); the lab
# judges the cascade on the phase-B limits and conditions of those rows (blocks/filter/README.md,
# "Lab 07"): slope over 400 kHz-4 MHz, absolute -3 dB point, pass band at 100 Hz.
# The cut-off is simulated at tt 27 C only, so the lab judges it against the design value (5 kHz)
# +- 15 % (the element's DC-resistance loss lowers it ~5 %, the element's measured Ca against the Ca
# the design used moves it a few %: reference 5.19 kHz on elem11), not against the corner-wide band of
# the phase-B row (3.4-6.5 kHz), which an Ra 1.29x too large (3.43 kHz on elem11) would pass.
CASCADE_LIMITS = {"flt_cutoff": (4.25, 5.75, "kHz", "absolute -3.01 dB point, tt 27 C, 5 kHz +- 15 %"),
                  "flt_slope": (-32.0, -28.0, "dB/dec", "fitted over 400 kHz-4 MHz"),
                  "flt_passband_gain": (-1.2, -0.6, "dB", "|H| at 100 Hz")}


def judge_cascade(rid, v):
    lo, hi, unit, cond = CASCADE_LIMITS[rid]
    if lo <= v <= hi:
        return True, f"{rid} (cascade): {v:.4g} {unit} within {lo:g} .. {hi:g} {unit} ({cond})"
    return False, f"{rid} (cascade): measured {v:.4g} {unit}, limit {lo:g} .. {hi:g} {unit} ({cond})"


@pytest.mark.parametrize("rid, key, scale", [("flt_cutoff", "fc", 1e-3), ("flt_slope", "slope_hf", 1),
                                             ("flt_passband_gain", "gain_db", 1)])
def test_simulated_filter_meets_the_rows(simulated, rid, key, scale):
    m, ra, rb = simulated
    ok, msg = judge_cascade(rid, m[key] * scale)
    if not ok:
        fail(f"transistor-level filter with your Ra = {ra / 1e3:.2f} kOhm, Rb = {rb / 1e3:.2f} kOhm "
             f"(tt, 27 C): {msg}")


@pytest.mark.parametrize("why, args", BAD, ids=[b[0] for b in BAD])
def test_bad_input_raises(answers, why, args):
    a = answer(answers, f"bad:{why}", f"design{args}")
    if "raised" not in a:
        fail(f"{why}: design{args} returned without error; it must raise ValueError naming the cause")
    if not a["valueerror"]:
        fail(f"{why}: design{args} raised {a['raised']}: {a['msg']}; it must raise ValueError")
    if not a["msg"].strip():
        fail(f"{why}: design raised ValueError without a message; say what is wrong")
