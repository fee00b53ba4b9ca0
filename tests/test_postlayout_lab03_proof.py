"""Lab 03 grader, post-extraction part: a layout whose bulk is shorted to the substrate (the deep
n-well removed from a COPY of the reference GDS) fails the post-extraction bulk-tuning check
(test_postlayout[elem_tune_bulk]) as well as LVS, while the rows it does not touch still pass.
(Reference passes, stub fails, each planted fault fails: tests/test_layout_lab03_proof.py.)"""
from blocks.element import postlayout as post
from blocks.element.block import FAULTS
from tests.test_layout_lab03_proof import grade


def test_bulk_short_fails_postlayout_bulk_check(tmp_path):
    ref = post.layout_gds(tmp_path / "ref")
    FAULTS["no_dnwell"](ref, tmp_path / "bulk_short" / "cpe_element.gds")
    p = grade(tmp_path / "bulk_short")
    assert p.returncode == 1, p.stdout[-3000:]
    out = p.stdout
    assert "FAILED labs/03/test_grader.py::test_postlayout[elem_tune_bulk]" in out, out[-3000:]
    assert "FAILED labs/03/test_grader.py::test_lvs" in out, out[-3000:]
    assert "joins pins {'RET': 'VB'}" in out, out[-3000:]
    for ok in ("elem_phase", "elem_ca_nominal", "elem_area"):
        assert f"test_postlayout[{ok}]" not in out, out[-3000:]
