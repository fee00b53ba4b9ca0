"""Lab 03 grader proofs: passes the reference layout, fails the stub and each planted fault
(transformed copies of the reference GDS, each graded as a submission folder holding cpe_element.gds).
The gradings are shared with tests/test_postlayout_lab03_proof.py (tests/lab03_shared.py)."""
import pytest

from tests import lab03_shared as shared


def test_reference_passes():
    p = shared.graded()["reference"]
    assert p.returncode == 0, p.stdout[-3000:]
    assert " passed" in p.stdout.splitlines()[-1] and "failed" not in p.stdout.splitlines()[-1]


def test_stub_fails():
    p = shared.graded()["stub"]
    assert p.returncode == 1, p.stdout[-3000:]
    assert "test_lvs" in p.stdout and "test_structure" in p.stdout


# fault -> the grader test that must fail
EXPECT = {"no_dnwell": "test_lvs", "spacing": "test_drc_klayout", "guard_cut": "test_structure",
          "missized": "test_lvs", "open": "test_lvs"}


def test_faults_graded_on_their_tests():
    assert set(EXPECT) == set(shared.FAULT_TESTS)
    assert all(shared.FAULT_TESTS[k][0] == v for k, v in EXPECT.items())


@pytest.mark.parametrize("fault", sorted(EXPECT))
def test_fault_fails(fault):
    p = shared.graded()[fault]
    assert p.returncode == 1, p.stdout[-3000:]
    assert f"FAILED labs/03/test_grader.py::{EXPECT[fault]}" in p.stdout, p.stdout[-3000:]


# LVS failures name what differs (issue 9): the device and property, or the nets
LVS_DETAIL = {"missized": "in the schematic, ", "open": "has no matching net in the", "no_dnwell": "schematic net RET"}


@pytest.mark.parametrize("fault", sorted(LVS_DETAIL))
def test_lvs_message_names_device_or_net(fault):
    out = shared.graded()[fault].stdout
    assert "What differs: " in out and LVS_DETAIL[fault] in out, out[-3000:]


def test_lvs_message_gives_totals_difference():
    """exact=False for students (fingers/segments free), yet the totals check applies and its
    difference is in the message: the missized capacitor's total W x m per model and L."""
    out = shared.graded()["missized"].stdout
    assert "sky130_fd_pr__nfet_g5v0d10v5 L=" in out and "total W x m" in out \
        and "um in the layout" in out, out[-3000:]
