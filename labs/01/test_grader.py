"""Lab 01 grader: the closed form, the synthesised ladder against it, and bad input.

Run:  pytest labs/01 [--submission FOLDER]   (default: the stub; 'reference' for our solution)
The student's ladder.py never runs in this process: conftest.py runs it once in the sandbox
(cpelab.sandbox: own temp folder, no network, uid 65534, wall-time and memory limits) and this file
only judges the numbers it returned.  Each failure says which case, which frequency and by how much.

Cases: the published practice set (tests/cases/lab01_cases.json, every case two decades wide) and
hidden cases drawn at grading time (labs/01/lab01_cases.py: a 0.2-0.8, Ca 1e-11..1e-6, one to four
decades, N from the band width; seed printed in the header, LAB01_SEED reproduces a run).

Tolerances, each argued from the method's own error (the numbers were measured with the course's
synthesis, cpelab.ladder, on 57 random cases a 0.2-0.8, 1-4 decades, N 3-7, worst phase <= 3 deg):
- closed form, 1 %: it is exact; 1 % only absorbs rounding of the printed 399 kOhm / 1.26 MOhm
  (exact 398.9 kOhm and 1.2616 MOhm).
- phase, +-4 deg around -90 a: the course specification row elem_phase (brief -45 deg +- 4 deg); the
  method reaches <= 1.75 deg on every hidden-case shape (see lab01_cases.py), so 4 deg is the spec,
  not a margin for a poor method.
- mean Ca over the band, 2 % (was 10 %): the method sets the impedance level so that the geometric-
  mean Ca over the band equals the target exactly on its own frequency grid; on the grader's grid
  (121 points) the mean moved by <= 0.03 %, and by <= 0.16 % on a coarse 10-points-per-decade grid.
  2 % leaves a wide margin for any grid or for averaging ln|Z| instead, and refuses a ladder whose
  level is a few per cent off (a 9 % error passed the old 10 %).
- |Z| within 15 % of the closed form over the band: a ladder within the phase limit still ripples
  in magnitude; its ln|Z| ripple measured up to 2.6x the phase error in radians, worst 10.2 % for
  the method's own ladders (<= 3 deg); 15 % is that worst case with 1.5x margin.
- default case within 5 % at 1 kHz and 10 kHz: the method gives +1.7 % and +1.4 % there (ripple at
  those two points); 5 % is 3x that.
"""
import os

import numpy as np
import pytest

import lab01_cases
from cpelab.lab_answers import Answers, Messages, as_array, as_number, describe
from cpelab.ladder import ladder_impedance
from cpelab.spec import load as load_spec

PUBLISHED = lab01_cases.PUBLISHED
PHASE_ROW = load_spec()["elem_phase"]
PHASE_TOL = PUBLISHED["phase_tol_deg"]
CA_TOL = 0.02
Z_TOL = 0.15
DEFAULT_Z_TOL = 0.05
CASES = PUBLISHED["cases"]


def _seed():
    return lab01_cases.SEED


HIDDEN = lab01_cases.hidden_cases(_seed())


def fail(msg):
    pytest.fail(msg, pytrace=False)


def ideal(f, a, ca):
    return 1.0 / ((2j * np.pi * np.asarray(f, float)) ** a * ca)


# ---- the calls each test needs (the sandbox runs the union once) ----------------------------
CF_POINTS = [(10e3, 399e3), (1e3, 1.26e6)]
CF_ORDERS = [0.3, 0.7]
CF_F = [100.0, 1e3, 1e5]
BAD = [("a = 0", (0.0, 10e-9, (1e3, 1e5), 4)), ("a = 1", (1.0, 10e-9, (1e3, 1e5), 4)),
       ("a < 0", (-0.5, 10e-9, (1e3, 1e5), 4)), ("negative Ca", (0.5, -1e-9, (1e3, 1e5), 4)),
       ("empty band", (0.5, 10e-9, (1e3, 1e3), 4)), ("inverted band", (0.5, 10e-9, (1e5, 1e3), 4)),
       ("N = 0", (0.5, 10e-9, (1e3, 1e5), 0)), ("N = 2.5", (0.5, 10e-9, (1e3, 1e5), 2.5)),
       ("N = -3", (0.5, 10e-9, (1e3, 1e5), -3))]


def syn_call(case):
    return {"id": f"syn:{case['name']}", "fn": "synthesize",
            "args": [case["a"], case["ca"], list(case["band"]), case["n"]], "tuple_arg": 2}


def calls_for(item):
    p = getattr(item, "callspec", None)
    p = p.params if p else {}
    name = item.originalname
    if name == "test_closed_form_default":
        return [{"id": f"cf:{p['f']}", "fn": "cpe_impedance", "args": [p["f"], 0.5, 10e-9]}]
    if name == "test_closed_form_other_orders":
        return [{"id": f"cfa:{p['a']}", "fn": "cpe_impedance", "args": [CF_F, p["a"], 1e-9], "array_arg": 0}]
    if name == "test_ladder":
        return [syn_call(p["case"])]
    if name == "test_default_magnitude":
        return [syn_call(CASES[0])]
    if name == "test_bad_input_raises":
        why, args = p["why"], p["args"]
        return [{"id": f"bad:{why}", "fn": "synthesize", "args": [args[0], args[1], list(args[2]), args[3]],
                 "tuple_arg": 2}]
    return []


# the submission's answers (cpelab.lab_answers, shared with lab 07), with lab 01's messages
MESSAGES = Messages(module="ladder.py", missing="ladder.py has no function {fn}()",
                    not_implemented="{what}: not implemented yet",
                    fn_of=lambda cid: "cpe_impedance" if cid.split(":")[0] in ("cf", "cfa") else "synthesize")


def answer(answers, cid, what):
    """The submission's answer to one call; fails with the reason if there is none."""
    return Answers(answers, MESSAGES, fail).answer(cid, what)


def value(answers, cid, what):
    return Answers(answers, MESSAGES, fail).value(cid, what)


def case_label(case):
    if case.get("hidden"):
        b = case["band"]
        return (f"hidden case {case['name']} (a={case['a']:g}, Ca={case['ca']:g}, band {b[0]:g}-{b[1]:g} Hz, "
                f"N={case['n']}; seed {_seed()}, LAB01_SEED reproduces it)")
    return f"case {case['name']}"


def get_ladder(answers, case):
    label = case_label(case)
    out = value(answers, syn_call(case)["id"], f"{label}: synthesize()")
    if not (isinstance(out, dict) and "dict" in out and {"R", "C", "Rp", "Cp"} <= set(out["dict"])):
        fail(f"{label}: synthesize() must return a dict with keys R, C, Rp, Cp; got {describe(out)}")
    d = out["dict"]
    R, C = as_array(d["R"]), as_array(d["C"])
    Rp, Cp = as_number(d["Rp"]), as_number(d["Cp"])
    if R is None or C is None or Rp is None or Cp is None or any(
            np.any(np.abs(np.imag(x)) > 0) for x in (R, C, np.array([Rp, Cp]))):
        fail(f"{label}: R, C must be lists of real numbers and Rp, Cp real numbers "
             f"(got R: {describe(d['R'])}, C: {describe(d['C'])}, Rp: {describe(d['Rp'])}, Cp: {describe(d['Cp'])})")
    R, C, Rp, Cp = R.real.ravel(), C.real.ravel(), Rp.real, Cp.real
    n = case["n"]
    if len(R) != n or len(C) != n:
        fail(f"{label}: asked for N = {n} sections, got {len(R)} resistors and {len(C)} capacitors")
    vals = np.concatenate([R, C, [Rp, Cp]])
    if not np.all(np.isfinite(vals)) or np.any(vals <= 0):
        fail(f"{label}: every R and C must be positive and finite; got R={R}, C={C}, Rp={Rp}, Cp={Cp}")
    return R, C, Rp, Cp


def grid(band):
    return np.logspace(np.log10(band[0]), np.log10(band[1]), 121)


# ---- closed form --------------------------------------------------------------------------
@pytest.mark.parametrize("f, expect", CF_POINTS)
def test_closed_form_default(answers, f, expect):
    z = as_number(value(answers, f"cf:{f}", f"cpe_impedance({f:g}, 0.5, 1e-8)"))
    if z is None:
        fail("cpe_impedance() must return a complex number")
    if abs(abs(z) / expect - 1) > 0.01:
        fail(f"cpe_impedance at {f:g} Hz: |Z| = {abs(z):.4g} ohm, expected {expect:.4g} ohm +-1 % "
             f"(off by {100 * (abs(z) / expect - 1):+.2f} %)")
    if abs(np.degrees(np.angle(z)) + 45) > 0.01:
        fail(f"cpe_impedance at {f:g} Hz: phase {np.degrees(np.angle(z)):.3f} deg, expected -45 deg")


@pytest.mark.parametrize("a", CF_ORDERS)
def test_closed_form_other_orders(answers, a):
    f = np.array(CF_F)
    v = value(answers, f"cfa:{a}", f"cpe_impedance(array, {a}, 1e-9)")
    z = as_array(v)
    if z is None or z.shape != f.shape or list(v.get("shape", [])) != [f.size]:
        fail(f"cpe_impedance(array of {f.size}) returned {describe(v)}; it must work on numpy arrays")
    ref = ideal(f, a, 1e-9)
    bad = np.abs(z / ref - 1) > 0.01
    if bad.any():
        i = int(np.argmax(bad))
        fail(f"cpe_impedance a={a} at {f[i]:g} Hz: {z[i]:.4g}, expected {ref[i]:.4g}")


# ---- synthesis --------------------------------------------------------------------------------
# The published set is the practice set: students run all of it with LAB01_PRACTICE=all; a grading
# run takes the default case and the N = 4 cases (every a and every band of the set) plus the hidden
# cases, which vary N, a, Ca and the band far more than the published set does.
GRADED = CASES if os.environ.get("LAB01_PRACTICE") == "all" else \
    [c for c in CASES if c["name"] == "default" or c["n"] == 4]
ALL_CASES = GRADED + HIDDEN


@pytest.mark.parametrize("case", ALL_CASES, ids=[c["name"] for c in ALL_CASES])
def test_ladder(answers, case):
    R, C, Rp, Cp = get_ladder(answers, case)
    label = case_label(case)
    f = grid(case["band"])
    z = ladder_impedance(R, C, Rp, Cp, f)
    target = -90.0 * case["a"]
    if case["a"] == 0.5:   # the element's own row: the spec table's limit, brief printed beside it
        lo, hi = PHASE_ROW.lo, PHASE_ROW.hi
    else:
        lo, hi = target - PHASE_TOL, target + PHASE_TOL
    ph = np.degrees(np.angle(z))
    worst = int(np.argmax(np.maximum(lo - ph, ph - hi)))
    if ph[worst] < lo or ph[worst] > hi:
        fail(f"{label}: phase {ph[worst]:.2f} deg at {f[worst]:.4g} Hz is outside "
             f"[{lo:g}, {hi:g}] deg by {max(lo - ph[worst], ph[worst] - hi):.2f} deg"
             + (f" (spec elem_phase, brief {PHASE_ROW.brief})" if case["a"] == 0.5 else ""))
    ca = 1.0 / (np.abs(z) * (2 * np.pi * f) ** case["a"])
    ca_mean = float(np.exp(np.mean(np.log(ca))))
    if abs(ca_mean / case["ca"] - 1) > CA_TOL:
        fail(f"{label}: mean Ca over the band is {ca_mean:.4g}, asked {case['ca']:.4g} "
             f"(off by {100 * (ca_mean / case['ca'] - 1):+.1f} %, allowed +-{100 * CA_TOL:.0f} %)")
    dev = np.abs(np.abs(z) / np.abs(ideal(f, case["a"], case["ca"])) - 1)
    i = int(np.argmax(dev))
    if dev[i] > Z_TOL:
        fail(f"{label}: |Z| at {f[i]:.4g} Hz is {np.abs(z)[i]:.4g} ohm, the closed form "
             f"gives {np.abs(ideal(f, case['a'], case['ca']))[i]:.4g} ohm ({100 * dev[i]:.1f} % off, "
             f"allowed {100 * Z_TOL:.0f} %)")


def test_default_magnitude(answers):
    """The default case must sit on the closed form: |Z| within 5 % at 1 kHz and 10 kHz."""
    R, C, Rp, Cp = get_ladder(answers, CASES[0])
    for f, expect in ((1e3, 1.26e6), (10e3, 399e3)):
        z = abs(ladder_impedance(R, C, Rp, Cp, np.array([f]))[0])
        if abs(z / expect - 1) > DEFAULT_Z_TOL:
            fail(f"default ladder at {f:g} Hz: |Z| = {z:.4g} ohm, closed form {expect:.4g} ohm "
                 f"({100 * (z / expect - 1):+.1f} %, allowed +-{100 * DEFAULT_Z_TOL:.0f} %)")


# ---- bad input ------------------------------------------------------------------------------
@pytest.mark.parametrize("why, args", BAD, ids=[b[0] for b in BAD])
def test_bad_input_raises(answers, why, args):
    a = answer(answers, f"bad:{why}", f"{why}: synthesize{args}")
    if "raised" not in a:
        extra = ""
        if isinstance(args[3], float) and not float(args[3]).is_integer():
            extra = " (a section count is an integer: do not round it)"
        fail(f"{why}: synthesize{args} returned without error; it must raise ValueError naming the cause{extra}")
    if not a["valueerror"]:
        fail(f"{why}: synthesize{args} raised {a['raised']}: {a['msg']}; it must raise ValueError")
    if not a["msg"].strip():
        fail(f"{why}: synthesize raised ValueError without a message; say what is wrong")
