"""Lab 05 grader proofs (issue 12): the grader passes the reference layout, fails the stub and each
planted fault (a transformed COPY of the reference GDS graded as a submission folder holding
chopper_ia.gds), each on the check meant to catch it, with a message naming the cause:

  met2 spacing cut            -> Magic DRC (met2.2); KLayout m2.2 in the long form
  gain resistor unit 2x long  -> LVS (total L of res_xhigh_po_0p35) and the post-layout gain row
  open in the INP route       -> LVS
  p-tap guard ring cut        -> structure
  input pairs A A B B         -> matching (not common-centroid); the rings are still closed

Gradings are shared (tests/lab05_shared.py); which grader tests run on the reference in CI and in
the long form (CPELAB_LONG=1) is stated there."""
import re

import pytest

from tests import lab05_shared as shared

G = "labs/05/test_grader.py::"


def _last(p):
    return p.stdout.strip().splitlines()[-1]


def test_reference_passes():
    p = shared.graded()["reference"]
    assert p.returncode == 0, p.stdout[-3000:]
    assert " passed" in _last(p) and "failed" not in _last(p), p.stdout[-3000:]
    # the checks this lab adds to lab 03's ran on the reference (not deselected)
    n = int(re.search(r"(\d+) passed", _last(p)).group(1))
    assert n == (11 if shared.LONG else 11 - len(shared.REF_LONG_ONLY) - 2), _last(p)   # 3 post rows


def test_stub_fails():
    p = shared.graded()["stub"]
    assert p.returncode == 1, p.stdout[-3000:]
    for t in ("test_structure", "test_common_centroid", "test_pins_at_edge"):
        assert f"FAILED {G}{t}" in p.stdout, p.stdout[-3000:]
    assert "found 0 pfet pair(s)" in p.stdout, p.stdout[-3000:]


# fault -> (grader test that must fail, text its message must hold)
EXPECT = {
    "spacing": ("test_drc_magic", "met2.2"),
    "missized_rg": ("test_lvs", "sky130_fd_pr__res_xhigh_po_0p35: total L x m"),
    "open_input": ("test_lvs", "circuits do not match uniquely"),
    "guard_cut": ("test_structure", "p-tap guard ring"),
    "pair_aabb": ("test_common_centroid", "is not common-centroid"),
}


def test_faults_graded_on_their_tests():
    assert set(EXPECT) == set(shared.FAULT_TESTS) == set(shared.FAULTS)
    assert all(shared.FAULT_TESTS[k][0] == v[0] for k, v in EXPECT.items())


@pytest.mark.parametrize("fault", sorted(EXPECT))
def test_fault_fails(fault):
    p = shared.graded()[fault]
    test, text = EXPECT[fault]
    assert p.returncode == 1, p.stdout[-3000:]
    assert f"FAILED {G}{test}" in p.stdout, p.stdout[-3000:]
    assert text in p.stdout, p.stdout[-3000:]


def test_missized_resistor_fails_postlayout_gain():
    """Rg unit RG1_1 at 2x its length: Rg +3.8 %, gain about 96.2 after extraction (hand estimate
    96.3): outside 99 .. 101, named in the message."""
    out = shared.graded()["missized_rg"].stdout
    assert f"FAILED {G}test_postlayout[amp_gain_post]" in out, out[-3000:]
    m = re.search(r"amp_gain_post \(gain after layout\): measured ([\d.]+) V/V", out)
    assert m and 95.0 < float(m.group(1)) < 98.0, out[-3000:]


def test_aabb_pair_is_only_a_matching_fault():
    """The AABB layout keeps its rings (test_structure passes): the matching check is what fails,
    and it names both pairs' centroids."""
    out = shared.graded()["pair_aabb"].stdout
    assert f"{G}test_structure" not in out.split("short test summary")[-1], out[-3000:]
    assert out.count("is not common-centroid") >= 2, out[-3000:]
    assert "1 passed" in _last(shared.graded()["pair_aabb"]), out[-3000:]


@pytest.mark.skipif(not shared.LONG, reason="long form only (CPELAB_LONG=1): Magic catches it in CI")
def test_spacing_fails_klayout():
    out = shared.graded()["spacing"].stdout
    assert f"FAILED {G}test_drc_klayout" in out and "m2.2" in out, out[-3000:]


def test_missing_dummies_fail_matching(tmp_path):
    """The matching check's second half: the reference with its four pair dummies (cells dev_DP*)
    removed is still common-centroid, and fails for the dummies at both ends of both pairs."""
    import klayout.db as db

    from blocks.amplifier import design
    from cpelab.signoff import matching
    src = shared.graded()["ref_gds"]
    s = design.Sizes()
    area = s.w_in * s.l_in
    assert matching.check(src, shared.TOP, area, 2) == []
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(shared.TOP)
    gone = [i for i in top.each_inst() if ly.cell(i.cell_index).name.startswith("dev_DP")]
    assert len(gone) == 4
    for i in gone:
        i.delete()
    dst = tmp_path / f"{shared.TOP}.gds"
    ly.write(str(dst))
    probs = matching.check(dst, shared.TOP, area, 2)
    assert len(probs) == 2 and all("no dummy gate" in p and "left and right end" in p for p in probs), probs
    assert not any("common-centroid" in p for p in probs), probs
