"""Lab 01's grader must pass the reference and fail the stub and the planted wrong submissions."""
import textwrap
from pathlib import Path

import pytest

from tests import gradelib

ROOT = Path(__file__).resolve().parents[1]


def grade(folder, *extra):
    p = gradelib.grade("01", folder, *extra, timeout=600)
    return p.returncode, p.stdout


def variant(tmp_path, body):
    d = tmp_path / "sub"
    d.mkdir()
    (d / "ladder.py").write_text(textwrap.dedent(f"""
        import sys
        sys.path.insert(0, {str(ROOT / 'reference/lab01')!r})
        from ladder import cpe_impedance, synthesize as _ref
        """) + textwrap.dedent(body))
    return d


def test_reference_passes():
    rc, out = grade("reference")
    assert rc == 0, out[-3000:]
    assert " passed" in out and "failed" not in out


def test_stub_fails_with_clear_message():
    rc, out = grade("stub")
    assert rc == 1, out[-2000:]
    assert "not implemented yet" in out
    assert " passed" not in out.splitlines()[-1]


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
    # a ladder whose first capacitor is 3x too large: the message must name a frequency and margin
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
