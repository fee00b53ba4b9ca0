"""Lab 01 grader: the closed form, the synthesised ladder against it, and bad input.

Run:  pytest labs/01 [--submission FOLDER]   (default: the stub; 'reference' for our solution)
Each failure says which case, which frequency and by how much.
"""
import json
from pathlib import Path

import numpy as np
import pytest

from cpelab.grading import SubmissionError, call
from cpelab.ladder import ladder_impedance
from cpelab.spec import load as load_spec

CASES = json.loads((Path(__file__).resolve().parents[2] / "tests/cases/lab01_cases.json").read_text())
PHASE_ROW = load_spec()["elem_phase"]


def fail(msg):
    pytest.fail(msg, pytrace=False)


def ideal(f, a, ca):
    return 1.0 / ((2j * np.pi * np.asarray(f, float)) ** a * ca)


def get_ladder(student, case):
    args = (case["a"], case["ca"], tuple(case["band"]), case["n"])
    try:
        out = call(student, "synthesize", *args)
    except SubmissionError as exc:
        fail(f"case {case['name']}: {exc}")
    if not isinstance(out, dict) or not {"R", "C", "Rp", "Cp"} <= set(out):
        fail(f"case {case['name']}: synthesize() must return a dict with keys R, C, Rp, Cp; got {type(out).__name__}"
             + (f" with keys {sorted(out)}" if isinstance(out, dict) else ""))
    try:
        R = np.asarray(out["R"], float).ravel(); C = np.asarray(out["C"], float).ravel()
        Rp = float(out["Rp"]); Cp = float(out["Cp"])
    except (TypeError, ValueError) as exc:
        fail(f"case {case['name']}: R, C must be lists of numbers and Rp, Cp numbers ({exc})")
    n = case["n"]
    if len(R) != n or len(C) != n:
        fail(f"case {case['name']}: asked for N = {n} sections, got {len(R)} resistors and {len(C)} capacitors")
    vals = np.concatenate([R, C, [Rp, Cp]])
    if not np.all(np.isfinite(vals)) or np.any(vals <= 0):
        fail(f"case {case['name']}: every R and C must be positive and finite; got R={R}, C={C}, Rp={Rp}, Cp={Cp}")
    return R, C, Rp, Cp


def grid(band):
    return np.logspace(np.log10(band[0]), np.log10(band[1]), 121)


# ---- closed form --------------------------------------------------------------------------
@pytest.mark.parametrize("f, expect", [(10e3, 399e3), (1e3, 1.26e6)])
def test_closed_form_default(student, f, expect):
    try:
        z = complex(call(student, "cpe_impedance", f, 0.5, 10e-9))
    except SubmissionError as exc:
        fail(str(exc))
    except TypeError:
        fail("cpe_impedance() must return a complex number")
    if abs(abs(z) / expect - 1) > 0.01:
        fail(f"cpe_impedance at {f:g} Hz: |Z| = {abs(z):.4g} ohm, expected {expect:.4g} ohm +-1 % "
             f"(off by {100 * (abs(z) / expect - 1):+.2f} %)")
    if abs(np.degrees(np.angle(z)) + 45) > 0.01:
        fail(f"cpe_impedance at {f:g} Hz: phase {np.degrees(np.angle(z)):.3f} deg, expected -45 deg")


@pytest.mark.parametrize("a", [0.3, 0.7])
def test_closed_form_other_orders(student, a):
    f = np.array([100.0, 1e3, 1e5])
    try:
        z = np.asarray(call(student, "cpe_impedance", f, a, 1e-9), complex)
    except SubmissionError as exc:
        fail(str(exc))
    if z.shape != f.shape:
        fail(f"cpe_impedance(array of {f.size}) returned shape {z.shape}; it must work on numpy arrays")
    ref = ideal(f, a, 1e-9)
    bad = np.abs(z / ref - 1) > 0.01
    if bad.any():
        i = int(np.argmax(bad))
        fail(f"cpe_impedance a={a} at {f[i]:g} Hz: {z[i]:.4g}, expected {ref[i]:.4g}")


# ---- synthesis --------------------------------------------------------------------------------
@pytest.mark.parametrize("case", CASES["cases"], ids=[c["name"] for c in CASES["cases"]])
def test_ladder(student, case):
    R, C, Rp, Cp = get_ladder(student, case)
    f = grid(case["band"])
    z = ladder_impedance(R, C, Rp, Cp, f)
    target = -90.0 * case["a"]
    tol = CASES["phase_tol_deg"]
    if case["a"] == 0.5:   # the element's own row: the spec table's limit, brief printed beside it
        lo, hi = PHASE_ROW.lo, PHASE_ROW.hi
    else:
        lo, hi = target - tol, target + tol
    ph = np.degrees(np.angle(z))
    worst = int(np.argmax(np.maximum(lo - ph, ph - hi)))
    if ph[worst] < lo or ph[worst] > hi:
        fail(f"case {case['name']}: phase {ph[worst]:.2f} deg at {f[worst]:.4g} Hz is outside "
             f"[{lo:g}, {hi:g}] deg by {max(lo - ph[worst], ph[worst] - hi):.2f} deg"
             + (f" (spec elem_phase, brief {PHASE_ROW.brief})" if case["a"] == 0.5 else ""))
    ca = 1.0 / (np.abs(z) * (2 * np.pi * f) ** case["a"])
    ca_mean = float(np.exp(np.mean(np.log(ca))))
    if abs(ca_mean / case["ca"] - 1) > CASES["ca_tol"]:
        fail(f"case {case['name']}: mean Ca over the band is {ca_mean:.4g}, asked {case['ca']:.4g} "
             f"(off by {100 * (ca_mean / case['ca'] - 1):+.1f} %, allowed +-{100 * CASES['ca_tol']:.0f} %)")
    dev = np.abs(np.abs(z) / np.abs(ideal(f, case["a"], case["ca"])) - 1)
    i = int(np.argmax(dev))
    if dev[i] > 0.15:
        fail(f"case {case['name']}: |Z| at {f[i]:.4g} Hz is {np.abs(z)[i]:.4g} ohm, the closed form "
             f"gives {np.abs(ideal(f, case['a'], case['ca']))[i]:.4g} ohm ({100 * dev[i]:.1f} % off, allowed 15 %)")


def test_default_magnitude(student):
    """The default case must sit on the closed form: |Z| within 5 % at 1 kHz and 10 kHz."""
    case = CASES["cases"][0]
    R, C, Rp, Cp = get_ladder(student, case)
    for f, expect in ((1e3, 1.26e6), (10e3, 399e3)):
        z = abs(ladder_impedance(R, C, Rp, Cp, np.array([f]))[0])
        if abs(z / expect - 1) > 0.05:
            fail(f"default ladder at {f:g} Hz: |Z| = {z:.4g} ohm, closed form {expect:.4g} ohm "
                 f"({100 * (z / expect - 1):+.1f} %, allowed +-5 %)")


# ---- bad input ------------------------------------------------------------------------------
BAD = [("a = 0", (0.0, 10e-9, (1e3, 1e5), 4)), ("a = 1", (1.0, 10e-9, (1e3, 1e5), 4)),
       ("a < 0", (-0.5, 10e-9, (1e3, 1e5), 4)), ("negative Ca", (0.5, -1e-9, (1e3, 1e5), 4)),
       ("empty band", (0.5, 10e-9, (1e3, 1e3), 4)), ("inverted band", (0.5, 10e-9, (1e5, 1e3), 4)),
       ("N = 0", (0.5, 10e-9, (1e3, 1e5), 0))]


@pytest.mark.parametrize("why, args", BAD, ids=[b[0] for b in BAD])
def test_bad_input_raises(student, why, args):
    fn = getattr(student, "synthesize", None)
    if not callable(fn):
        fail("the submission has no synthesize()")
    try:
        fn(*args)
    except NotImplementedError:
        fail("synthesize() is not implemented yet")
    except ValueError as exc:
        if not str(exc).strip():
            fail(f"{why}: synthesize raised ValueError without a message; say what is wrong")
        return
    except Exception as exc:
        fail(f"{why}: synthesize{args} raised {type(exc).__name__}: {exc}; it must raise ValueError")
    fail(f"{why}: synthesize{args} returned without error; it must raise ValueError naming the cause")
