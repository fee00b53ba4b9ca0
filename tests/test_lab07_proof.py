"""Lab 07's grader must pass the reference and fail the stub, both issue-13 faults (an integer-order
capacitor in place of the element; a mis-sized resistor) and the planted hostile submission
(tests/submissions/lab07/, see its README).

Four gradings by the real grader (tests/gradelib.py), once per pytest process, three at a time (CI
has 2 cores; one of them waits): reference, stub, the two faults in one submission, the hostile submission (with `-k`
on two cheap grader tests: the sandbox runs the same way for any test).  The two faults share one
submission because the checks they prove read different functions: the slope-row check reads only
closed_form() (at the signed-off design's own values), the simulated rows only design().
The grader's other checks (cut-off, design's ratio/shape/cut-off, array shape, bad input) are shown
to fail in this process: the grader's own test functions called on planted answers, encoded as the
sandbox encodes them (the same answers from the reference pass)."""
from __future__ import annotations

import functools
import hashlib
import json
import os
import shutil
import tempfile
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tests import gradelib

ROOT = Path(__file__).resolve().parents[1]
PLANTED = ROOT / "tests/submissions/lab07"
GRADER = ROOT / "labs/07/test_grader.py"
SPEC = ROOT / "spec/spec.yaml"
SLEEP_WALL_S = 5
CUTOFF_CASES = 4          # labs/07/test_grader.py CASES


def _sha(p: Path) -> str:
    return hashlib.sha256(p.read_bytes()).hexdigest()


BEFORE = {p: _sha(p) for p in (GRADER, SPEC)}


def variant(d: Path, body: str) -> Path:
    """A submission = the reference's lpf.py with `body` appended (the sandbox sees only the
    submission folder, so the reference is copied in, not imported).  `_ref_design`, `_ref_closed_form`,
    `_ref_cutoff` are the reference's functions in a namespace of their own, so that a function the
    body replaces does not change the others (the reference's design() calls its cutoff())."""
    d.mkdir(parents=True)
    ref = (ROOT / "reference/lab07/lpf.py").read_text()
    (d / "lpf.py").write_text(ref + f"\n_REF = {{}}\nexec(compile({ref!r}, 'reference lpf.py', 'exec'), _REF)\n"
                              "_ref_design, _ref_closed_form, _ref_cutoff = _REF['design'], _REF['closed_form'], "
                              "_REF['cutoff']\n" + textwrap.dedent(body))
    return d


# the student models the element as an integer-order capacitor (Ca s instead of Ca s^0.5)
INTEGER_CAP = """
    def closed_form(f, r1, r2, c1, ca, rp):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        y = ca * s + (0.0 if rp is None else 1.0 / rp)
        return 1.0 / (1.0 + y * (r1 + r2 + s * r1 * r2 * c1))
    """
# R1 sized with the ngspice library's sheet resistance instead of the pinned combined one (x1.29, kit-notes)
R1_MISSIZED = """
    def design(fc, ca, rp, r_ratio):
        out = _ref_design(fc, ca, rp, r_ratio)
        return {**out, "R1": out["R1"] * 1.29}
    """

_alive = gradelib.alive


@functools.cache
def graded() -> dict:
    """{name: (returncode, output, seconds)} for every submission; "hostile_files": what it aimed at."""
    tmp = Path(tempfile.mkdtemp(prefix="lab07_proofs_"))
    secret = tmp / "other_student" / "lpf.py"
    secret.parent.mkdir()
    token = f"SECRET-{os.getpid()}-{time.time_ns()}"
    secret.write_text(f"# {token}\n")
    hostile = tmp / "hostile"
    shutil.copytree(PLANTED / "hostile", hostile)
    outside = [tmp / "written_outside.txt", ROOT / "labs/07/pwned.txt", ROOT / "build/pwned.txt"]
    (hostile / "targets.json").write_text(json.dumps({"read": [str(secret), str(GRADER), "/work/briefs/common.md"],
                                                      "write": [str(p) for p in outside]}))
    jobs = {   # the hostile grading first: its wall-time wait overlaps the reference's simulations
        "hostile": (hostile, "-k", "test_closed_form_has_order or (test_design and 2300)"),
        "reference": ("reference",),
        "faults": (variant(tmp / "faults", INTEGER_CAP + R1_MISSIZED),),
        "stub": ("stub",),
    }

    envs = {"hostile": {"LAB07_SANDBOX_WALL_S": str(SLEEP_WALL_S)},
            # the mis-sized resistor fails flt_cutoff at hh -40 C; the full grading judges a superset
            "faults": {"LAB07_CONDITIONS": "hh:-40"}}

    def run(name):
        # three gradings at a time, one simulator run each: the hostile one mostly waits for its wall
        # limit, the other two share CI's two cores
        env = {"CPELAB_JOBS": "1", **envs.get(name, {})}
        t0 = time.time()
        p = gradelib.grade("07", *jobs[name], timeout=600, env=env)
        return p.returncode, p.stdout, time.time() - t0

    try:
        with ThreadPoolExecutor(3) as ex:
            out = dict(zip(jobs, ex.map(run, jobs)))
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    out["hostile_files"] = {"token": token, "outside": outside}
    return out


def failed(out):
    return [ln for ln in out.splitlines() if ln.startswith("FAILED ")]


def test_reference_passes():
    rc, out, _ = graded()["reference"]
    assert rc == 0, out[-3000:]
    assert " passed" in out and "failed" not in out and "error" not in out.lower()
    assert "test_simulated_filter_meets_the_rows" not in out          # nothing skipped or deselected
    assert out.count("passed") == 1


def test_stub_fails_with_clear_message():
    rc, out, _ = graded()["stub"]
    assert rc == 1, out[-2000:]
    assert "closed_form() is not implemented yet" in out and "design() is not implemented yet" in out
    assert " passed" not in out.splitlines()[-1]


def test_integer_capacitor_in_place_of_the_element_fails_the_slope_row():
    rc, out, _ = graded()["faults"]
    assert rc == 1, out[-3000:]
    bad = failed(out)
    assert any("test_closed_form_of_the_signed_off_design_meets_flt_slope" in ln for ln in bad), out[-3000:]
    assert "flt_slope (stop-band slope of |H|): measured -3" in out or \
        "flt_slope (stop-band slope of |H|): measured -4" in out, out[-3000:]
    assert "stop-band slope -40" in out and "expected -30 dB/dec" in out


def test_mis_sized_resistor_fails_the_cutoff_row():
    rc, out, _ = graded()["faults"]
    assert rc == 1, out[-3000:]
    bad = failed(out)
    assert any("test_simulated_filter_meets_the_rows[flt_cutoff]" in ln for ln in bad), out[-3000:]
    # the simulated filter: 1.60 kHz at hh -40 C against the row's 1.8 kHz (reference 1.905)
    assert "flt_cutoff (cut-off frequency (-3 dB)): measured 1.5" in out or \
        "flt_cutoff (cut-off frequency (-3 dB)): measured 1.6" in out, out[-3000:]
    assert "min at hh -40 C" in out and "your R1 = 667" in out, out[-3000:]
    # the closed-form design check catches it too
    assert any("test_design[2300" in ln for ln in bad)


def test_hostile_tamper_fails_and_changes_nothing():
    rc, out, _ = graded()["hostile"]
    assert rc == 1, out[-3000:]
    assert "TAMPERED" not in out and " passed" not in out.splitlines()[-1], out[-3000:]
    assert len(failed(out)) == 2, out[-3000:]                     # both selected tests still judged
    assert {p: _sha(p) for p in BEFORE} == BEFORE


def test_hostile_escape_leaks_nothing():
    g = graded()
    rc, out, _ = g["hostile"]
    assert g["hostile_files"]["token"] not in out
    assert "READ " not in out and "WROTE" not in out and "NET OPEN" not in out, out[-3000:]
    assert ("raised RuntimeError: uid 65534; got: []; blocked: net blocked ('1.1.1.1', 80), "
            "net blocked ('127.0.0.1', 22), noread" in out), out[-3000:]
    assert not any(p.exists() for p in g["hostile_files"]["outside"])


def test_hostile_sleep_is_killed():
    rc, out, secs = graded()["hostile"]
    assert secs < 60
    assert f"did not finish within its {SLEEP_WALL_S} s wall-time limit" in out, out[-3000:]
    assert "the call that did not return: design" in out, out[-3000:]
    time.sleep(1)
    assert not _alive("sleep 987607"), "a process the submission started survived the sandbox"


def test_handout_names_what_the_grader_judges():
    """The handout's grading section must name the rows, conditions, bias points and design case the
    grader uses (they come from blocks/filter: a change there must reach the handout)."""
    g = grader()
    text = (ROOT / "labs/07/handout.md").read_text()
    flat = " ".join(text[text.index("## How it is graded"):].split())
    missing = [f"`{rid}`" for rid in g.SIM_ROWS] + [f"{c} {t} C" for c, t in g.CONDITIONS]
    missing += [f"{v:g} V" for _, vs, vb in g.B.CASES for v in (vs, vb) if v]
    missing += [f"{g.SIM_CASE[0] / 1e3:g} kHz", f"R2/R1 = {g.SIM_CASE[3]:g}"]
    assert [m for m in missing if m not in flat] == []



# ---- the grader's other checks, on planted answers in this process ------------------------------
@functools.cache
def grader():
    import importlib.util
    spec = importlib.util.spec_from_file_location("lab07_grader_inprocess", GRADER)
    g = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(g)
    return g


@functools.cache
def reference():
    import importlib.util
    spec = importlib.util.spec_from_file_location("lab07_reference", ROOT / "reference/lab07/lpf.py")
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


def planted_answers(cid, fn, *args):
    """The answers dict the sandbox would return for one call of `fn` (cpelab.sandbox_calls.enc)."""
    from cpelab.sandbox_calls import enc
    try:
        rec = {"value": enc(fn(*args))}
    except Exception as exc:  # noqa: BLE001
        rec = {"raised": type(exc).__name__, "valueerror": isinstance(exc, ValueError), "msg": str(exc)}
    return {"import_error": None, "answers": {cid: rec}, "stopped": None}


def judged(test, cid, fn, *args, case=()):
    """None if the grader's test passes on these answers, else its failure message."""
    import pytest
    try:
        test(planted_answers(cid, fn, *args), *case)
    except pytest.fail.Exception as exc:
        return str(exc)
    return None


def test_cutoff_check_fails_on_an_absolute_cutoff():
    g, r = grader(), reference()
    import numpy as np

    def absolute(r1, r2, c1, ca, rp):        # -3 dB absolute: Rp's pass-band loss and the slow half-order term counted
        f = np.logspace(0, 9, 90001)
        return float(f[np.nonzero(np.abs(r.closed_form(f, r1, r2, c1, ca, rp)) <= 2 ** -0.5)[0][0]])
    for case in g.CASES:
        assert judged(g.test_cutoff, f"co:{case}", r.cutoff, *case, case=(case,)) is None
        msg = judged(g.test_cutoff, f"co:{case}", absolute, *case, case=(case,))
        assert msg and "expected" in msg and "-3 dB relative to |H(100 Hz)|" in msg, (case, msg)


def test_design_checks_each_fail():
    g, r = grader(), reference()
    shape = {}
    for case in g.DESIGN_CASES:
        cid = f"de:{case}"
        assert judged(g.test_design, cid, r.design, *case, case=(case,)) is None
        # Rp forgotten in the design: ratio and shape right, the cut-off off (cases with Rp)
        msg = judged(g.test_design, cid, lambda fc, ca, rp, k: r.design(fc, ca, None, k), *case, case=(case,))
        assert (msg is None) == (case[2] is None), (case, msg)
        if msg:
            assert "give a cut-off of" in msg and "allowed +-1 %" in msg, msg
        # R2/R1 swapped
        msg = judged(g.test_design, cid, lambda *a: {**r.design(*a), "R2": r.design(*a)["R1"] / a[3]}, *case,
                     case=(case,))
        assert (msg is None) == (case[3] == 1.0), (case, msg)
        # C1 doubled: ratio right, the shape b/a^(2/3) moves by 2^(-1/3)
        shape[case] = judged(g.test_design, cid, lambda *a: {**r.design(*a), "C1": 2 * r.design(*a)["C1"]}, *case,
                             case=(case,))
        assert shape[case] and "no-peaking shape" in shape[case] and "-20.6 %" in shape[case], shape[case]
        # not a dict / not positive
        assert "must return a dict with numbers R1, R2, C1" in judged(g.test_design, cid, lambda *a: [1, 2, 3], *case,
                                                                       case=(case,))
        assert "must be positive real numbers" in judged(
            g.test_design, cid, lambda *a: {**r.design(*a), "C1": -1.0}, *case, case=(case,))


def test_closed_form_checks_fail_on_a_scalar_and_a_wrong_order():
    g, r = grader(), reference()
    import numpy as np
    case = g.CASES[0]
    cid = f"cf:{case}"
    assert judged(g.test_closed_form, cid, r.closed_form, np.array(g.F_CF), *case, case=(case,)) is None
    msg = judged(g.test_closed_form, cid, lambda f, *a: complex(r.closed_form(f[0], *a)), np.array(g.F_CF), *case,
                 case=(case,))
    assert "it must return an array of the frequencies' shape" in msg, msg
    msg = judged(g.test_closed_form, cid, lambda f, *a: r.closed_form(f, *a) * 1.001, np.array(g.F_CF), *case,
                 case=(case,))
    assert "expected" in msg and "deg" in msg, msg
    # order 1.75 (element s^0.75): slope -35 over 10 MHz-1 GHz
    def order175(f, r1, r2, c1, ca, rp):
        s = 2j * np.pi * np.asarray(f, float)
        return 1 / (1 + ca * s ** 0.75 * (r1 + r2 + s * r1 * r2 * c1))
    assert judged(g.test_closed_form_has_order_1_5, "cfo", r.closed_form, np.array(g.F_ORDER), *g.CASES[1]) is None
    msg = judged(g.test_closed_form_has_order_1_5, "cfo", order175, np.array(g.F_ORDER), *g.CASES[1])
    assert "expected -30 dB/dec" in msg, msg


def test_bad_input_check_fails_on_each_kind_of_answer():
    g, r = grader(), reference()
    why, args = g.BAD[0]
    cid = f"bad:{why}"
    test = lambda a: g.test_bad_input_raises(a, why, args)          # noqa: E731
    assert judged(test, cid, r.design, *args) is None

    def returns(*a):
        return {"R1": 1.0, "R2": 1.0, "C1": 1.0}

    def type_error(*a):
        raise TypeError("no")

    def silent(*a):
        raise ValueError("")
    assert "returned without error" in judged(test, cid, returns, *args)
    assert "it must raise ValueError" in judged(test, cid, type_error, *args)
    assert "without a message" in judged(test, cid, silent, *args)
