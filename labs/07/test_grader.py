"""Lab 07 grader: the order-1.5 Sallen-Key-type section of the course's signed-off filter
(blocks/filter, README "Phase C"): the student's closed form, cut-off and design, then the student's
R1, R2, C1 simulated in the transistor-level filter and judged against the filter's own spec rows.

Run:  pytest labs/07 [--submission FOLDER]   (default: the stub; 'reference' for our solution)
The student's lpf.py never runs in this process: conftest.py runs it once in the sandbox
(cpelab.sandbox: own temp folder, no network, uid 65534, wall-time and memory limits) on the calls
below, and this file judges the numbers it returned; the transistor-level simulation of the
student's values runs here, on numbers only.

What is judged, and against what (no lab-only limits):
- closed form: equal to the grader's own nodal solution within 0.01 % (it is exact; the tolerance
  is rounding); far above the cut-off -30 dB/dec and -135 deg (order 1.5).
- the student's closed form of the signed-off design (blocks.filter.design.sk_design: its R1, R2, C1,
  the element's measured Ca and its DC resistance Rp), fitted over the flt_slope row's decade, is
  judged by the flt_slope row: a model that treats the element as an integer-order capacitor
  gives about -40 dB/dec and fails it.
- cutoff(): within 0.5 % of the grader's (a root of a smooth function; 0.5 % is rounding).
- design(): R2/R1 as asked within 1 %, the no-peaking shape b/a^(2/3) of paper
  004_d95ecc5d8233f266.txt's coefficients at alpha = 1.5 (eqs. 13-14 polynomials, frequency-scaled
  as the handout's question 4 derives) within 1 %, and the cut-off of the result within 1 % of fc.
- the student's design for the signed-off case (fc, Ca, Rp, R2/R1 of sk_design), simulated in the
  block's transistor-level filter (the block's own netlist and AC bench) at the block's CI
  conditions (blocks.filter.benches.SHORT: tt 27 C, hh -40 C, ll 85 C, the extreme cut-offs) and
  its three bias points (source DC 0 / 0.7 V, bulk 0.9 V), judged by the block's own verdicts on
  the rows flt_slope, flt_cutoff, flt_tune_series, flt_tune_bulk, flt_passband_gain (their limits in
  spec/spec.yaml; the conditions are those of the rows, over the block's CI subset of corners).
- bad input: ValueError with a message.
"""
import math
import os
import shutil

import numpy as np
import pytest

from blocks.filter import benches as B
from blocks.filter import verdicts as V
from blocks.filter.design import SKDesign, eq12_coefficients, sk_design
from cpelab.lab_answers import Answers, Messages, as_array, as_dict, as_real, describe
from cpelab.spec import load as load_spec

ROWS = load_spec()
REF = sk_design()                        # the signed-off design (the block's own design code)
SIM_CASE = (REF.fc, REF.ca, REF.rp, REF.r2 / REF.r1)
SIM_ROWS = ("flt_slope", "flt_cutoff", "flt_tune_series", "flt_tune_bulk", "flt_passband_gain")


def _conditions():
    """The block's CI conditions; staff (and the proof tests) may narrow them to a subset with
    LAB07_CONDITIONS="hh:-40,ll:85" (a row that fails on a subset fails on the whole set)."""
    env = os.environ.get("LAB07_CONDITIONS", "").strip()
    if not env:
        return tuple(B.SHORT)
    want = [tuple(x.split(":")) for x in env.split(",")]
    out = tuple((c, t) for c, t in B.SHORT if (c, str(t)) in want)
    if len(out) != len(want):
        pytest.exit(f"LAB07_CONDITIONS={env!r}: use corner:temperature pairs from {list(B.SHORT)}", returncode=4)
    return out


CONDITIONS = _conditions()
F_PASS = B.F_PASS
SLOPE_BAND = B.SLOPE_BAND
_a0, _b0 = eq12_coefficients(1.5, 1 / (2 * math.pi))      # w0 = 1 rad/s: the shape's own coefficients
SHAPE = _b0 / _a0 ** (2 / 3)                               # b / a^(2/3): independent of w0

CASES = [  # (R1 ohm, R2 ohm, C1 F, Ca F/s^0.5, Rp ohm or None)
    (517e3, 207e3, 503e-12, 9.9e-9, 2.68e6), (250e3, 250e3, 290e-12, 10e-9, None),
    (100e3, 400e3, 1e-9, 20e-9, 1e6), (1e6, 300e3, 50e-12, 5e-9, 10e6)]
DESIGN_CASES = [  # (fc Hz, Ca F/s^0.5, Rp ohm or None, R2/R1)
    (2.3e3, 9.9e-9, 2.68e6, 0.4), (5e3, 10e-9, None, 1.0), (1e3, 20e-9, 1e6, 0.25), (20e3, 5e-9, 10e6, 2.0)]
BAD = [("fc = 0", (0.0, 10e-9, 2.68e6, 0.4)), ("negative Ca", (2.3e3, -1e-9, 2.68e6, 0.4)),
       ("r_ratio = 0", (2.3e3, 10e-9, 2.68e6, 0.0)), ("negative Rp", (2.3e3, 10e-9, -1e6, 0.4)),
       ("fc below the 100 Hz reference", (50.0, 10e-9, 2.68e6, 0.4))]
F_CF = [float(x) for x in np.logspace(1, 7, 61)]
F_ORDER = [float(x) for x in np.logspace(7, 9, 41)]
F_ROW = [float(x) for x in np.logspace(math.log10(SLOPE_BAND[0]), math.log10(SLOPE_BAND[1]), 41)]

MESSAGES = Messages(module="lpf.py", missing="{what}: lpf.py has no such function",
                    not_implemented="{what}: {fn}() is not implemented yet",
                    fn_of=lambda cid: {"cf": "closed_form", "cfo": "closed_form", "cfs": "closed_form",
                                       "co": "cutoff"}.get(cid.split(":")[0], "design"))


def fail(msg):
    pytest.fail(msg, pytrace=False)


def value(answers, cid, what):
    return Answers(answers, MESSAGES, fail).value(cid, what)


def answer(answers, cid, what):
    return Answers(answers, MESSAGES, fail).answer(cid, what)


def h_ref(f, r1, r2, c1, ca, rp):
    """The grader's own nodal solution (ideal unity buffer, element Ca s^0.5 + 1/Rp)."""
    s = 2j * math.pi * np.asarray(f, float)
    y = ca * np.sqrt(s) + (0.0 if rp is None else 1.0 / rp)
    return 1 / (1 + y * (r1 + r2 + s * r1 * r2 * c1))


def f3_ref(r1, r2, c1, ca, rp):
    """-3.01 dB point relative to |H(F_PASS)| (flt_cutoff's definition), on a dense grid."""
    f = np.logspace(math.log10(F_PASS), 9, 70001)
    g = np.abs(h_ref(f, r1, r2, c1, ca, rp))
    g = g / g[0]
    i = int(np.nonzero(g <= 2 ** -0.5)[0][0])
    return float(np.exp(np.interp(-0.5 * math.log(2), np.log([g[i], g[i - 1]]), np.log([f[i], f[i - 1]]))))


def label(case):
    return "_".join(f"{x:g}" if x is not None else "ideal" for x in case)


def calls_for(item):
    """The calls each test needs (the sandbox runs their union once)."""
    p = getattr(item, "callspec", None)
    p = p.params if p else {}
    name = item.originalname
    if name == "test_closed_form":
        return [{"id": f"cf:{p['case']}", "fn": "closed_form", "args": [F_CF, *p["case"]], "array_arg": 0}]
    if name == "test_closed_form_has_order_1_5":
        return [{"id": "cfo", "fn": "closed_form", "args": [F_ORDER, *CASES[1]], "array_arg": 0}]
    if name == "test_closed_form_of_the_signed_off_design_meets_flt_slope":
        return [{"id": "cfs", "fn": "closed_form", "args": [F_ROW, REF.r1, REF.r2, REF.c1, REF.ca, REF.rp],
                 "array_arg": 0}]
    if name == "test_cutoff":
        return [{"id": f"co:{p['case']}", "fn": "cutoff", "args": list(p["case"])}]
    if name == "test_design":
        return [{"id": f"de:{p['case']}", "fn": "design", "args": list(p["case"])}]
    if name == "test_simulated_filter_meets_the_rows":
        return [{"id": "sim", "fn": "design", "args": list(SIM_CASE)}]
    if name == "test_bad_input_raises":
        return [{"id": f"bad:{p['why']}", "fn": "design", "args": list(p["args"])}]
    return []


def design_values(answers, cid, what):
    """(R1, R2, C1) from a design() answer, or a failure naming what came back."""
    v = value(answers, cid, what)
    out = as_dict(v)
    if out is None or not {"R1", "R2", "C1"} <= set(out):
        fail(f"{what} must return a dict with numbers R1, R2, C1; got {describe(v)}")
    r1, r2, c1 = (as_real(out[k]) for k in ("R1", "R2", "C1"))
    if any(x is None or not x > 0 for x in (r1, r2, c1)):
        fail(f"{what}: R1, R2 and C1 must be positive real numbers, got {out}")
    return r1, r2, c1


def _array(answers, cid, what, n):
    v = value(answers, cid, what)
    h = as_array(v)
    if h is None or h.shape != (n,):
        fail(f"{what} returned {describe(v) if h is None else f'shape {h.shape}'}; it must return an array of "
             f"the frequencies' shape ({n},) (it must work on numpy arrays)")
    return h


@pytest.mark.parametrize("case", CASES, ids=[label(c) for c in CASES])
def test_closed_form(answers, case):
    f = np.array(F_CF)
    h = _array(answers, f"cf:{case}", f"closed_form(array, {', '.join(map(str, case))})", f.size)
    ref = h_ref(f, *case)
    err = np.abs(h / ref - 1)
    i = int(np.argmax(err))
    if not err[i] <= 1e-4:
        fail(f"closed_form{case} at {f[i]:.4g} Hz: |H| {20 * np.log10(abs(h[i])):.2f} dB, phase "
             f"{np.degrees(np.angle(h[i])):.1f} deg; expected {20 * np.log10(abs(ref[i])):.2f} dB, "
             f"{np.degrees(np.angle(ref[i])):.1f} deg")


def test_closed_form_has_order_1_5(answers):
    """Far above the cut-off (ideal element) the slope must be -30 dB/dec and the phase -135 deg."""
    f = np.array(F_ORDER)
    h = _array(answers, "cfo", f"closed_form(array, {', '.join(map(str, CASES[1]))})", f.size)
    slope = float(np.polyfit(np.log10(f), 20 * np.log10(np.abs(h)), 1)[0])
    if abs(slope + 30) > 0.5:
        fail(f"closed_form: stop-band slope {slope:.2f} dB/dec over 10 MHz-1 GHz, expected -30 dB/dec "
             f"(order 1.5; an integer-order capacitor in place of the element gives -40)")
    ph = float(np.degrees(np.angle(h[-1])))
    if abs(ph + 135) > 2:
        fail(f"closed_form: phase {ph:.1f} deg at 1 GHz, expected -135 deg")


def test_closed_form_of_the_signed_off_design_meets_flt_slope(answers):
    """Your model of the signed-off filter (its R1, R2, C1, the element's Ca and Rp), fitted as the
    flt_slope row fits the measured response, must meet that row."""
    f = np.array(F_ROW)
    h = _array(answers, "cfs", "closed_form of the signed-off design", f.size)
    slope = float(np.polyfit(np.log10(f), 20 * np.log10(np.abs(h)), 1)[0])
    ok, msg = ROWS["flt_slope"].judge(slope)
    if not ok:
        fail(f"closed_form(R1 = {REF.r1 / 1e3:.1f} kOhm, R2 = {REF.r2 / 1e3:.1f} kOhm, C1 = {REF.c1 * 1e12:.1f} pF, "
             f"Ca = {REF.ca * 1e9:.3f} nF/s^0.5, Rp = {REF.rp / 1e6:.3f} MOhm) fitted over "
             f"{SLOPE_BAND[0] / 1e3:g}-{SLOPE_BAND[1] / 1e3:g} kHz: {msg}")


@pytest.mark.parametrize("case", CASES, ids=[label(c) for c in CASES])
def test_cutoff(answers, case):
    v = value(answers, f"co:{case}", f"cutoff{case}")
    got = as_real(v)
    if got is None:
        fail(f"cutoff{case} must return a real number (Hz); got {describe(v)}")
    ref = f3_ref(*case)
    if not abs(got / ref - 1) < 0.005:
        fail(f"cutoff{case} = {got:.5g} Hz, expected {ref:.5g} Hz +-0.5 % (off by {100 * (got / ref - 1):+.2f} %; "
             f"-3 dB relative to |H({F_PASS:g} Hz)|)")


@pytest.mark.parametrize("case", DESIGN_CASES, ids=[label(c) for c in DESIGN_CASES])
def test_design(answers, case):
    fc, ca, rp, k = case
    what = f"design{case}"
    r1, r2, c1 = design_values(answers, f"de:{case}", what)
    if abs(r2 / r1 / k - 1) > 0.01:
        fail(f"{what}: R2/R1 = {r2 / r1:.4g}, asked {k:g} (+-1 %)")
    a, b = 1 / (r1 * r2 * c1 * ca), (r1 + r2) / (r1 * r2 * c1)
    shape = b / a ** (2 / 3)
    if abs(shape / SHAPE - 1) > 0.01:
        fail(f"{what}: R1 = {r1:.5g}, R2 = {r2:.5g} ohm, C1 = {c1:.5g} F give b/a^(2/3) = {shape:.4g}; the "
             f"no-peaking shape at alpha = 1.5 has {SHAPE:.4g} ({100 * (shape / SHAPE - 1):+.1f} %, allowed "
             f"+-1 %; check how a and b scale with w0, handout question 4)")
    f3 = f3_ref(r1, r2, c1, ca, rp)
    if abs(f3 / fc - 1) > 0.01:
        fail(f"{what}: R1 = {r1:.5g}, R2 = {r2:.5g} ohm, C1 = {c1:.5g} F give a cut-off of {f3:.5g} Hz, "
             f"asked {fc:g} Hz ({100 * (f3 / fc - 1):+.1f} %, allowed +-1 %)")


@pytest.fixture(scope="module")
def simulated(answers):
    """The student's design for the signed-off case, simulated at the block's CI conditions."""
    what = (f"design({SIM_CASE[0]:g} Hz, the element's measured Ca {SIM_CASE[1] * 1e9:.3f} nF/s^0.5, "
            f"Rp {SIM_CASE[2] / 1e6:.3f} MOhm, R2/R1 {SIM_CASE[3]:g})")
    r1, r2, c1 = design_values(answers, "sim", what)
    if not (1e3 <= r1 <= 1e8 and 1e3 <= r2 <= 1e8):
        fail(f"{what}: R1 = {r1:g}, R2 = {r2:g} ohm cannot be drawn as res_xhigh_po (1 kOhm-100 MOhm)")
    if not 1e-12 <= c1 <= 5e-9:
        fail(f"{what}: C1 = {c1:g} F is outside what the filter's MIM array can hold (1 pF-5 nF)")
    d = SKDesign(1.5, SIM_CASE[0], SIM_CASE[1], float("nan"), r1, r2, c1, SIM_CASE[2])
    tag = f"lab07_{os.getpid()}_"
    points = [(vs, vb) for _, vs, vb in B.CASES]
    try:
        jobs = [B.ac_job(c, t, vs, vb, d=d, tag=tag) for c, t in CONDITIONS for vs, vb in points]
        wds = B.run(jobs)
        ac = {(c, t, vs, vb): B.measure_ac(w)
              for ((c, t), (vs, vb)), w in zip([(ct, p) for ct in CONDITIONS for p in points], wds)}
    except Exception as exc:  # the simulator's error names the deck and the log (kept)
        fail(f"simulating the filter with R1 = {r1:g}, R2 = {r2:g} ohm, C1 = {c1:g} F failed: {exc}")
    for w in wds:                               # measured: this grading's run folders are not kept
        shutil.rmtree(w, ignore_errors=True)
    verdicts = {v["id"]: v for v in V.verdicts({"ac": ac, "corners": list(CONDITIONS)})}
    return verdicts, (r1, r2, c1)


@pytest.mark.parametrize("rid", SIM_ROWS)
def test_simulated_filter_meets_the_rows(simulated, rid):
    verdicts, (r1, r2, c1) = simulated
    v = verdicts[rid]
    if not v["ok"]:
        fail(f"transistor-level filter with your R1 = {r1 / 1e3:.2f} kOhm, R2 = {r2 / 1e3:.2f} kOhm, "
             f"C1 = {c1 * 1e12:.1f} pF ({', '.join(f'{c} {t} C' for c, t in CONDITIONS)}): {v['msg']}")


@pytest.mark.parametrize("why, args", BAD, ids=[b[0] for b in BAD])
def test_bad_input_raises(answers, why, args):
    a = answer(answers, f"bad:{why}", f"design{args}")
    if "raised" not in a:
        fail(f"{why}: design{args} returned without error; it must raise ValueError naming the cause")
    if not a["valueerror"]:
        fail(f"{why}: design{args} raised {a['raised']}: {a['msg']}; it must raise ValueError")
    if not a["msg"].strip():
        fail(f"{why}: design raised ValueError without a message; say what is wrong")
