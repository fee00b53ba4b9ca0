"""Lab 07's grader must pass the reference and fail the stub and both planted faults:
an integer-order capacitor in place of the element, and a mis-sized resistor."""
import textwrap
from pathlib import Path

from tests import gradelib

ROOT = Path(__file__).resolve().parents[1]


def grade(folder, *extra):
    p = gradelib.grade("07", folder, *extra, timeout=600)
    return p.returncode, p.stdout


def variant(tmp_path, body):
    """A submission = the reference's lpf.py with `body` appended (the sandbox sees only the
    submission folder, so the reference is copied in, not imported); `_ref_design` etc. are the
    reference's functions."""
    d = tmp_path / "sub"
    d.mkdir()
    ref = (ROOT / "reference/lab07/lpf.py").read_text()
    (d / "lpf.py").write_text(ref + "\n_ref_design, _ref_closed_form, _ref_cutoff = design, closed_form, cutoff\n"
                              + textwrap.dedent(body))
    return d


def test_reference_passes():
    rc, out = grade("reference")
    assert rc == 0, out[-3000:]
    assert " passed" in out and "failed" not in out and "error" not in out.lower()


def test_stub_fails_with_clear_message():
    rc, out = grade("stub")
    assert rc == 1, out[-2000:]
    assert "is not implemented yet" in out
    assert " passed" not in out.splitlines()[-1]


def test_integer_capacitor_in_place_of_the_element_fails(tmp_path):
    # the student's model treats the element as an integer-order capacitor (s^1 instead of s^0.5)
    d = variant(tmp_path, """
        import math
        import numpy as np
        from scipy.optimize import brentq
        def closed_form(f, ra, ca, rb, cb):
            s = 2j * math.pi * np.asarray(f, dtype=float)
            return 1.0 / (1.0 + ra * ca * s) / (1.0 + s * rb * cb)
        def cutoff(ra, ca, rb, cb):
            return brentq(lambda f: abs(closed_form(f, ra, ca, rb, cb)) - 2 ** -0.5, 1e-3, 1e9)
        design = _ref_design
        """)
    rc, out = grade(d)
    assert rc == 1
    assert "stop-band slope -40" in out and "expected -30 dB/dec" in out


def test_mis_sized_resistor_fails_the_cutoff_row(tmp_path):
    # Ra sized with the ngspice library's sheet resistance instead of the combined one (x1.29)
    d = variant(tmp_path, """
        closed_form, cutoff = _ref_closed_form, _ref_cutoff
        def design(fc, ca, cb):
            out = _ref_design(fc, ca, cb)
            return {"Ra": out["Ra"] * 1.29, "Rb": out["Rb"]}
        """)
    rc, out = grade(d)
    assert rc == 1
    assert "flt_cutoff (cascade): measured 3.4" in out          # 3.43 kHz on elem11 (5.19 for the reference)
    assert "transistor-level filter with your Ra = 35" in out
