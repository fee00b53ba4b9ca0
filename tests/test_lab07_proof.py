"""Lab 07's grader must pass the reference and fail the stub, both issue-13 faults (an integer-order
capacitor in place of the element; a mis-sized resistor) and the planted hostile submissions
(tests/submissions/lab07/, see its README).

Every submission is graded once per pytest process by the real grader (tests/gradelib.py), two
gradings at a time (CI has 2 cores); the tests below read those gradings.  Hostile cases are graded
with `-k` on one cheap grader test (no simulation): the sandbox runs the same way for any test."""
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


def _sha(p: Path) -> str:
    return hashlib.sha256(p.read_bytes()).hexdigest()


BEFORE = {p: _sha(p) for p in (GRADER, SPEC)}


def variant(d: Path, body: str) -> Path:
    """A submission = the reference's lpf.py with `body` appended (the sandbox sees only the
    submission folder, so the reference is copied in, not imported); `_ref_design` etc. are the
    reference's functions."""
    d.mkdir(parents=True)
    ref = (ROOT / "reference/lab07/lpf.py").read_text()
    (d / "lpf.py").write_text(ref + "\n_ref_design, _ref_closed_form, _ref_cutoff = design, closed_form, cutoff\n"
                              + textwrap.dedent(body))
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
    closed_form, cutoff = _ref_closed_form, _ref_cutoff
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
    jobs = {
        "reference": ("reference",),
        "r1_missized": (variant(tmp / "r1", R1_MISSIZED),),
        "stub": ("stub",),
        "integer_cap": (variant(tmp / "cap", INTEGER_CAP), "-k", "not simulated"),
        "hostile": (hostile, "-k", "test_closed_form_has_order or (test_design and 2300)"),
    }

    def run(name):
        env = {"LAB07_SANDBOX_WALL_S": str(SLEEP_WALL_S)} if name == "hostile" else None
        t0 = time.time()
        p = gradelib.grade("07", *jobs[name], timeout=600, env=env)
        return p.returncode, p.stdout, time.time() - t0

    try:
        with ThreadPoolExecutor(2) as ex:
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
    rc, out, _ = graded()["integer_cap"]
    assert rc == 1, out[-3000:]
    bad = failed(out)
    assert any("test_closed_form_of_the_signed_off_design_meets_flt_slope" in ln for ln in bad), out[-3000:]
    assert "flt_slope (stop-band slope of |H|): measured -3" in out or \
        "flt_slope (stop-band slope of |H|): measured -4" in out, out[-3000:]
    assert "stop-band slope -40" in out and "expected -30 dB/dec" in out


def test_mis_sized_resistor_fails_the_cutoff_row():
    rc, out, _ = graded()["r1_missized"]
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
    import importlib.util
    spec = importlib.util.spec_from_file_location("lab07_grader", GRADER)
    g = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(g)
    text = (ROOT / "labs/07/handout.md").read_text()
    flat = " ".join(text[text.index("## How it is graded"):].split())
    missing = [f"`{rid}`" for rid in g.SIM_ROWS] + [f"{c} {t} C" for c, t in g.CONDITIONS]
    missing += [f"{v:g} V" for _, vs, vb in g.B.CASES for v in (vs, vb) if v]
    missing += [f"{g.SIM_CASE[0] / 1e3:g} kHz", f"R2/R1 = {g.SIM_CASE[3]:g}"]
    assert [m for m in missing if m not in flat] == []
