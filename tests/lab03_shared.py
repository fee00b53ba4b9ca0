"""Lab 03 proofs share one grading of the reference, one reference GDS and one grading of each planted
fault per pytest process (tests/test_layout_lab03_proof.py and tests/test_postlayout_lab03_proof.py
read the same results; issue 9 run-time budget).

- The reference is graded as a student's folder would be (build_layout.py run in the sandbox); the
  GDS that grading built is the base of every planted fault (no second build of the reference).
- Each fault is a klayout.db edit of a copy of that GDS (cpelab.signoff.faults) and is graded with
  `-k` restricted to the grader tests its proof reads: the lab 03 conftest then runs only the checks
  those tests need (cpelab/layout_lab.py `results`, installed by labs/03/conftest.py).  A proof that a fault fails test X does
  not need DRC runs that test X does not read.
- Gradings run 2 at a time (CI has 2 cores)."""
from __future__ import annotations

import atexit
import functools
import hashlib
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from blocks.element.block import FAULTS
from cpelab.spice import BUILD
from tests import gradelib

ROOT = Path(__file__).resolve().parents[1]
REF_FOLDER = ROOT / "blocks/element/layout"

# fault -> the grader tests its proofs read (the first one must fail)
FAULT_TESTS = {"no_dnwell": ("test_lvs", "test_postlayout"), "spacing": ("test_drc_klayout",),
               "guard_cut": ("test_structure",), "missized": ("test_lvs",), "open": ("test_lvs",)}


def grade(submission, *extra, timeout: float = 1800) -> subprocess.CompletedProcess:
    return gradelib.grade("03", submission, *extra, timeout=timeout)


def grader_work(folder: Path) -> Path:
    """The grader's work folder for a submission folder (cpelab.layout_lab `work`)."""
    return BUILD / "lab03" / hashlib.sha1(str(Path(folder).resolve()).encode()).hexdigest()[:10]


@functools.cache
def _tmp() -> Path:
    BUILD.mkdir(parents=True, exist_ok=True)
    d = Path(tempfile.mkdtemp(prefix="lab03_proofs_", dir=BUILD))
    atexit.register(shutil.rmtree, d, True)
    return d


@functools.cache
def graded() -> dict:
    """{"reference", "stub", <fault>...: CompletedProcess}, and "ref_gds": the reference GDS."""
    d = _tmp()
    with ThreadPoolExecutor(2) as ex:
        stub = ex.submit(grade, "stub")
        ref = grade("reference")
        built = grader_work(REF_FOLDER) / "cpe_element.gds"
        if not built.is_file():
            raise AssertionError(f"grading the reference left no GDS at {built}:\n{ref.stdout[-3000:]}")
        ref_gds = d / "ref" / "cpe_element.gds"
        ref_gds.parent.mkdir(parents=True)
        shutil.copyfile(built, ref_gds)
        futs = {}
        for k, tests in FAULT_TESTS.items():
            FAULTS[k](ref_gds, d / k / "cpe_element.gds")
            futs[k] = ex.submit(grade, d / k, "-k", " or ".join(tests))
        out = {"reference": ref, "stub": stub.result(), "ref_gds": ref_gds}
        out.update({k: f.result() for k, f in futs.items()})
    return out
