"""Lab 07 grader: the order-1.5 filter's closed form, cut-off and design, then the student's
component values simulated in the transistor-level filter (blocks/filter) and judged against the
course's flt_* rows.

Run:  pytest labs/07 [--submission FOLDER]   (default: the stub; 'reference' for our solution)
"""
import math
import os

import numpy as np
import pytest

from blocks.filter import benches as B
from blocks.filter.design import Design, measured_ca
from cpelab.grading import SubmissionError, call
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


def get(student, fname, *args):
    try:
        return call(student, fname, *args)
    except SubmissionError as exc:
        fail(str(exc))


@pytest.mark.parametrize("case", CASES, ids=[f"Ra{c[0]:g}_Ca{c[1]:g}_Rb{c[2]:g}_Cb{c[3]:g}" for c in CASES])
def test_closed_form(student, case):
    f = np.logspace(1, 7, 61)
    h = np.asarray(get(student, "closed_form", f, *case), complex)
    if h.shape != f.shape:
        fail(f"closed_form(array of {f.size}) returned shape {h.shape}; it must work on numpy arrays")
    ref = h_ref(f, *case)
    err = np.abs(h / ref - 1)
    i = int(np.argmax(err))
    if err[i] > 1e-4:
        fail(f"closed_form{case} at {f[i]:.4g} Hz: |H| {20 * np.log10(abs(h[i])):.2f} dB, phase "
             f"{np.degrees(np.angle(h[i])):.1f} deg; expected {20 * np.log10(abs(ref[i])):.2f} dB, "
             f"{np.degrees(np.angle(ref[i])):.1f} deg")


def test_closed_form_has_order_1_5(student):
    """Far above both corners the slope must be -30 dB/dec and the phase -135 deg."""
    ra, ca, rb, cb = CASES[0]
    f = np.logspace(7, 9, 41)
    h = np.asarray(get(student, "closed_form", f, ra, ca, rb, cb), complex)
    slope = float(np.polyfit(np.log10(f), 20 * np.log10(np.abs(h)), 1)[0])
    if abs(slope + 30) > 0.5:
        fail(f"closed_form: stop-band slope {slope:.2f} dB/dec over 10 MHz-1 GHz, expected -30 dB/dec "
             f"(order 1.5; an integer-order capacitor in place of the element gives -40)")
    ph = float(np.degrees(np.angle(h[-1])))
    if abs(ph + 135) > 2:
        fail(f"closed_form: phase {ph:.1f} deg at 1 GHz, expected -135 deg")


@pytest.mark.parametrize("case", CASES, ids=[f"Ra{c[0]:g}_Ca{c[1]:g}_Rb{c[2]:g}_Cb{c[3]:g}" for c in CASES])
def test_cutoff(student, case):
    got = float(get(student, "cutoff", *case))
    ref = f3_ref(*case)
    if not abs(got / ref - 1) < 0.005:
        fail(f"cutoff{case} = {got:.5g} Hz, expected {ref:.5g} Hz +-0.5 % (off by {100 * (got / ref - 1):+.2f} %)")


@pytest.mark.parametrize("case", DESIGN_CASES, ids=[f"fc{c[0]:g}_Ca{c[1]:g}_Cb{c[2]:g}" for c in DESIGN_CASES])
def test_design(student, case):
    fc, ca, cb = case
    out = get(student, "design", fc, ca, cb)
    if not isinstance(out, dict) or not {"Ra", "Rb"} <= set(out):
        fail(f"design{case} must return a dict with keys Ra, Rb; got {out!r}")
    ra, rb = float(out["Ra"]), float(out["Rb"])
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
def simulated(student):
    ca = measured_ca()
    out = get(student, "design", 5e3, ca, CB_TOTAL)
    try:
        ra, rb = float(out["Ra"]), float(out["Rb"])
    except (TypeError, KeyError, ValueError):
        fail(f"design() must return a dict with numbers Ra, Rb; got {out!r}")
    if not (1e3 < ra < 1e8 and 1e3 < rb < 1e8):
        fail(f"design(5 kHz): Ra = {ra:g}, Rb = {rb:g} ohm cannot be drawn as res_xhigh_po (1 kOhm-100 MOhm)")
    fa = 1 / (2 * math.pi * (ra * ca) ** 2)
    d = Design(1.5, 5e3, ca, 1.0, fa, 1 / (2 * math.pi * rb * CB_TOTAL), ra, rb, 10e-12, 1e-12)
    tag = f"lab07_{os.getpid()}_"
    try:
        return B.ac(d=d, tag=tag), ra, rb
    except Exception as exc:  # the simulator's error names the deck and the log
        fail(f"simulating the filter with Ra = {ra:g}, Rb = {rb:g} ohm failed: {exc}")


@pytest.mark.parametrize("rid, key, scale", [("flt_cutoff", "fc", 1e-3), ("flt_slope", "slope", 1),
                                             ("flt_passband_gain", "gain_db", 1)])
def test_simulated_filter_meets_the_rows(simulated, rid, key, scale):
    m, ra, rb = simulated
    ok, msg = ROWS[rid].judge(m[key] * scale)
    if not ok:
        fail(f"transistor-level filter with your Ra = {ra / 1e3:.2f} kOhm, Rb = {rb / 1e3:.2f} kOhm "
             f"(tt, 27 C): {msg}")


BAD = [("fc = 0", (0.0, 10e-9, 11e-12)), ("negative Ca", (5e3, -1e-9, 11e-12)), ("Cb = 0", (5e3, 10e-9, 0.0))]


@pytest.mark.parametrize("why, args", BAD, ids=[b[0] for b in BAD])
def test_bad_input_raises(student, why, args):
    fn = getattr(student, "design", None)
    if not callable(fn):
        fail("the submission has no design()")
    try:
        fn(*args)
    except NotImplementedError:
        fail("design() is not implemented yet")
    except ValueError as exc:
        if not str(exc).strip():
            fail(f"{why}: design raised ValueError without a message; say what is wrong")
        return
    except Exception as exc:
        fail(f"{why}: design{args} raised {type(exc).__name__}: {exc}; it must raise ValueError")
    fail(f"{why}: design{args} returned without error; it must raise ValueError naming the cause")
