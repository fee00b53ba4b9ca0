"""Lab 03 grader proofs: passes the reference layout, fails the stub and each planted fault
(transformed copies of the reference GDS, each graded as a submission folder holding cpe_element.gds)."""
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tests import gradelib

from blocks.element.block import FAULTS
from blocks.element.block import FLOW as flow

ROOT = Path(__file__).resolve().parents[1]


def grade(submission) -> subprocess.CompletedProcess:
    return gradelib.grade("03", submission)


def test_reference_passes():
    p = grade("reference")
    assert p.returncode == 0, p.stdout[-3000:]


def test_stub_fails():
    p = grade("stub")
    assert p.returncode == 1, p.stdout[-3000:]
    assert "test_lvs" in p.stdout and "test_structure" in p.stdout


# fault -> the grader test that must fail
EXPECT = {"no_dnwell": "test_lvs", "spacing": "test_drc_klayout", "guard_cut": "test_structure",
          "missized": "test_lvs", "open": "test_lvs"}


@pytest.fixture(scope="module")
def graded_faults(tmp_path_factory):
    d = tmp_path_factory.mktemp("lab03_faults")
    ref = flow.build_into(d / "ref" / "cpe_element.gds")
    folders = {}
    for k, fn in FAULTS.items():
        fn(ref, d / k / "cpe_element.gds")
        folders[k] = d / k
    with ThreadPoolExecutor(2) as ex:
        futs = {k: ex.submit(grade, f) for k, f in folders.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.mark.parametrize("fault", sorted(EXPECT))
def test_fault_fails(graded_faults, fault):
    p = graded_faults[fault]
    assert p.returncode == 1, p.stdout[-3000:]
    assert f"FAILED labs/03/test_grader.py::{EXPECT[fault]}" in p.stdout, p.stdout[-3000:]
