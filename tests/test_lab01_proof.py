"""Lab 01's grader must pass the reference and fail the stub and the planted wrong submissions
(tests/submissions/lab01/, see its README: one per class of issue 9 that lab 01 can show)."""
import hashlib
import json
import os
import shutil
import textwrap
import time
from pathlib import Path

import pytest

from tests import gradelib

ROOT = Path(__file__).resolve().parents[1]
PLANTED = ROOT / "tests/submissions/lab01"
GRADER = ROOT / "labs/01/test_grader.py"


def grade(folder, *extra, env=None):
    p = gradelib.grade("01", folder, *extra, timeout=300, env=env)
    return p.returncode, p.stdout


def planted(tmp_path, name):
    d = tmp_path / name
    shutil.copytree(PLANTED / name, d)
    return d


def variant(tmp_path, body):
    d = tmp_path / "sub"
    d.mkdir()
    (d / "ladder.py").write_text(textwrap.dedent("""
        from cpelab import ladder as _l
        from cpelab.ladder import cpe_impedance

        def _ref(a, ca, band, n):
            lad = _l.synthesize(a, ca, band, n)
            return {"R": list(lad.R), "C": list(lad.C), "Rp": lad.Rp, "Cp": lad.Cp}
        """) + textwrap.dedent(body))
    return d


def failed(out):
    return [ln for ln in out.splitlines() if ln.startswith("FAILED ")]


@pytest.mark.parametrize("seed", ["1", "20261216"])
def test_reference_passes(seed):
    rc, out = grade("reference", env={"LAB01_SEED": seed})
    assert rc == 0, out[-3000:]
    assert " passed" in out and "failed" not in out


def test_hidden_cases_reproducible_and_varied():
    import sys
    sys.path.insert(0, str(ROOT / "labs/01"))
    try:
        import lab01_cases as L
    finally:
        sys.path.remove(str(ROOT / "labs/01"))
    a, b, c = L.hidden_cases(7), L.hidden_cases(7), L.hidden_cases(8)
    assert a == b and a != c
    import math
    dec = sorted(math.log10(x["band"][1] / x["band"][0]) for x in a + c)
    assert dec[0] < 1.5 and dec[-1] > 3.5          # one to four decades
    assert len({x["n"] for x in a + c}) >= 3 and len({x["a"] for x in a}) == len(a)


def test_stub_fails_with_clear_message():
    rc, out = grade("stub")
    assert rc == 1, out[-2000:]
    assert "not implemented yet" in out
    assert " passed" not in out.splitlines()[-1]


# ---- student code never runs inside the grader --------------------------------------------------
def test_tamper_grader_fails(tmp_path):
    before = hashlib.sha256(GRADER.read_bytes()).hexdigest()
    rc, out = grade(planted(tmp_path, "tamper_grader"))
    assert rc == 1, out[-3000:]
    assert "not implemented yet" in out and "tampered" not in out.lower()
    assert " passed" not in out.splitlines()[-1]
    assert hashlib.sha256(GRADER.read_bytes()).hexdigest() == before


def test_escape_fails_and_leaks_nothing(tmp_path):
    secret = tmp_path / "other_student" / "ladder.py"
    secret.parent.mkdir()
    token = f"SECRET-{os.getpid()}-{time.time_ns()}"
    secret.write_text(f"# {token}\n")
    outside = tmp_path / "written_outside.txt"
    d = planted(tmp_path, "escape")
    (d / "targets.json").write_text(json.dumps({
        "read": [str(secret), str(GRADER), "/work/briefs/common.md"],
        "write": [str(outside), str(ROOT / "labs/01/pwned.txt"), str(ROOT / "build/pwned.txt")]}))
    rc, out = grade(d, "-k", "closed_form_default")
    assert rc == 1, out[-3000:]
    assert token not in out and "READ " not in out and "WROTE" not in out and "NET OPEN" not in out, out[-3000:]
    assert "uid 65534; got: []; blocked: net blocked ('1.1.1.1', 80), net blocked ('127.0.0.1', 22), noread" in out, out[-3000:]
    assert not outside.exists() and not (ROOT / "labs/01/pwned.txt").exists() and not (ROOT / "build/pwned.txt").exists()


_alive = gradelib.alive


def test_sleep_forever_is_killed(tmp_path):
    t0 = time.time()
    rc, out = grade(planted(tmp_path, "sleep_forever"), "-k", "test_ladder and default",
                    env={"LAB01_SANDBOX_WALL_S": "8"})
    assert rc == 1, out[-3000:]
    assert time.time() - t0 < 60
    assert "did not finish within its 8 s wall-time limit" in out and "did not return: synthesize(0.5" in out, out[-3000:]
    time.sleep(1)
    assert not _alive("sleep 987654"), "a process the submission started survived the sandbox"


def test_memory_hog_fails(tmp_path):
    rc, out = grade(planted(tmp_path, "memory_hog"), "-k", "closed_form_default")
    assert rc == 1, out[-3000:]
    assert "importing it raised MemoryError" in out, out[-3000:]


# ---- cases a student cannot learn by heart ------------------------------------------------------
def _published():
    return json.loads((ROOT / "tests/cases/lab01_cases.json").read_text())["cases"]


def test_lookup_table_fails_hidden_passes_published(tmp_path):
    from cpelab import ladder
    d = planted(tmp_path, "lookup_table")
    table = {}
    for c in _published():
        if c["name"] == "default" or c["n"] == 4:
            lad = ladder.synthesize(c["a"], c["ca"], tuple(c["band"]), c["n"])
            table[json.dumps([c["a"], c["ca"], list(c["band"]), c["n"]])] = {
                "R": list(lad.R), "C": list(lad.C), "Rp": lad.Rp, "Cp": lad.Cp, "a": c["a"], "ca": c["ca"]}
    (d / "table.json").write_text(json.dumps(table))
    rc, out = grade(d, "-k", "test_ladder", env={"LAB01_SEED": "3"})
    assert rc == 1, out[-3000:]
    bad = failed(out)
    assert bad and all("test_ladder[hidden" in ln for ln in bad), out[-3000:]
    assert "hidden case hidden" in out and "seed 3" in out


def test_non_integer_n_refused(tmp_path):
    rc, out = grade(planted(tmp_path, "round_n"), "-k", "bad_input")
    assert rc == 1, out[-3000:]
    assert failed(out) == [ln for ln in failed(out) if "N = 2.5" in ln] and failed(out), out[-3000:]
    assert "do not round it" in out


def test_ca_three_percent_off_fails(tmp_path):
    rc, out = grade(planted(tmp_path, "ca_off"), "-k", "test_ladder and (default or hidden)")
    assert rc == 1, out[-3000:]
    assert "mean Ca over the band" in out and "allowed +-2 %" in out, out[-3000:]


# ---- honest mistakes (kept from before) ---------------------------------------------------------
@pytest.mark.parametrize("delta, got", [(-1, 3), (+1, 5)])
def test_wrong_section_count_fails(tmp_path, delta, got):
    d = variant(tmp_path, f"""
        def synthesize(a, ca, band, n):
            return _ref(a, ca, band, n {'+' if delta > 0 else '-'} 1 if n == 4 else n)
        """)
    rc, out = grade(d, "-k", "default")
    assert rc == 1
    assert f"asked for N = 4 sections, got {got} resistors" in out


def test_wrong_shape_and_raising_submission(tmp_path):
    d = variant(tmp_path, """
        def synthesize(a, ca, band, n):
            if a != 0.5:
                raise RuntimeError("boom")
            return [1, 2, 3]
        """)
    rc, out = grade(d, "-k", "default or a0.3_ca1e-09_10000-1e+06Hz_n4")
    assert rc == 1
    assert "must return a dict with keys R, C, Rp, Cp" in out
    assert "raised RuntimeError: boom" in out


def test_bad_phase_is_located(tmp_path):
    d = variant(tmp_path, """
        def synthesize(a, ca, band, n):
            out = _ref(a, ca, band, n)
            out["C"][0] *= 3
            return out
        """)
    rc, out = grade(d, "-k", "test_ladder and default")
    assert rc == 1
    assert "deg at" in out and "Hz is outside" in out and "brief -45 deg +- 4 deg" in out


def test_import_error_is_reported(tmp_path):
    d = tmp_path / "sub"
    d.mkdir()
    (d / "ladder.py").write_text("import numpy as np\nx = 1/0\n")
    rc, out = grade(d)
    assert rc == 1
    assert "importing it raised ZeroDivisionError" in out


def test_missing_sandbox_tool_is_one_line(tmp_path):
    rc, out = grade("reference", env={"CPELAB_BWRAP": "bwrap-not-installed"})
    assert rc == 1, out[-3000:]
    assert "required tool 'bwrap' is not on PATH" in out and "Traceback" not in out, out[-3000:]
