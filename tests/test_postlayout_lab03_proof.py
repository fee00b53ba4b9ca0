"""Lab 03 grader, post-extraction part: a layout whose bulk is shorted to the substrate (the deep
n-well removed from a COPY of the reference GDS) fails the post-extraction bulk-tuning check
(test_postlayout[elem_tune_bulk]) as well as LVS, while the rows it does not touch still pass.
(Reference passes, stub fails, each planted fault fails: tests/test_layout_lab03_proof.py; the
grading of this fault is shared with it: tests/lab03_shared.py.)"""
from tests import lab03_shared as shared


def test_bulk_short_fails_postlayout_bulk_check():
    p = shared.graded()["no_dnwell"]
    assert p.returncode == 1, p.stdout[-3000:]
    out = p.stdout
    assert "FAILED labs/03/test_grader.py::test_postlayout[elem_tune_bulk]" in out, out[-3000:]
    assert "FAILED labs/03/test_grader.py::test_lvs" in out, out[-3000:]
    # the p-well merged with RET also removes the limiter from the gate-to-body return path, so Ca
    # rises (ll 85 C leaves elem_ca_nominal) and VB draws 0.9 V / (50 Ohm + Rlim): those rows may
    # fail too; phase and area are untouched
    assert "(worst at " in out and " C: " in out, out[-3000:]      # the corner of the failed row
    for ok in ("elem_phase", "elem_area"):
        assert f"test_postlayout[{ok}]" not in out, out[-3000:]
    # the other rows were judged, not skipped: they ran and passed
    assert " passed" in out.splitlines()[-1], out[-3000:]
