"""Lab 05 proofs share one grading of the reference, one reference GDS and one grading of each
planted fault per pytest process (tests/test_lab05_proof.py reads them).

- The reference is graded as a student's folder is (reference/lab05/build_layout.py run in the
  sandbox).  The planted faults start from one in-process build of the same script (the fault
  builders re-place the reference's generated device cells, which the sandbox does not hand back),
  made while the stub and the reference are graded.
- Each fault is a COPY of that GDS (blocks.amplifier.signoff.FAULTS, and the AABB pair made by
  re-placing the reference's cells with the pair rows reordered), graded with `-k` on the grader
  tests its proof reads; the shared layout-lab fixtures then run only those checks.
- CI form: the reference is graded on every test except the ones whose computation the amplifier's
  own CI proof (tests/test_amp_layout_proof.py) already runs on the same layout script (both DRC
  decks, the post-extraction rows), and the conductor connectivity (about 47 s of one core on
  this layout; the grader code is lab 03's, proven there).  The reference's CI grading keeps the sandboxed build, the pin, label,
  structure and matching checks and the lab's own LVS (dummies set aside, any number).  CPELAB_LONG=1 grades the
  reference on every test, the stub on every test, and adds the KLayout run on the spacing fault.
- Gradings run 2 at a time (CI has 2 cores)."""
from __future__ import annotations

import atexit
import functools
import hashlib
import os
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from blocks.amplifier import placement
from blocks.amplifier import signoff as so
from cpelab.spice import BUILD
from tests import gradelib

ROOT = Path(__file__).resolve().parents[1]
REF_FOLDER = ROOT / "reference/lab05"
TOP = so.FLOW.TOP
LONG = os.environ.get("CPELAB_LONG") == "1"

# grader tests the CI form leaves to the long form on the reference (see the docstring)
REF_LONG_ONLY = ("test_drc_magic", "test_drc_klayout", "test_taps_in_metal", "test_postlayout")
STUB_TESTS = ("test_top_cell_and_labels", "test_pins_at_edge", "test_structure", "test_common_centroid")

# fault -> the grader tests its proofs read (the first one must fail)
FAULT_TESTS = {
    "spacing": ("test_drc_magic",) + (("test_drc_klayout",) if LONG else ()),
    "missized_rg": ("test_lvs", "amp_gain_post"),
    "open_input": ("test_lvs",),
    "guard_cut": ("test_structure",),
    "pair_aabb": ("test_common_centroid", "test_structure"),
}


def grade(submission, *extra, timeout: float = 1800) -> subprocess.CompletedProcess:
    return gradelib.grade("05", submission, *extra, timeout=timeout)


def grader_work(folder: Path) -> Path:
    """The grader's work folder for a submission folder (cpelab.layout_lab `work`)."""
    return BUILD / "lab05" / hashlib.sha1(str(Path(folder).resolve()).encode()).hexdigest()[:10]


@functools.cache
def _tmp() -> Path:
    BUILD.mkdir(parents=True, exist_ok=True)
    d = Path(tempfile.mkdtemp(prefix="lab05_proofs_", dir=BUILD))
    atexit.register(shutil.rmtree, d, True)
    return d


def pair_aabb(src: Path, dst: Path) -> Path:
    """The input pairs placed A A B B (DP M1a M1b M2a M2b DP) instead of A B B A: the same cells,
    re-placed and re-routed by the course script (blocks.amplifier.placement.place) with only the
    pair row reordered.  LVS, DRC and the rings are unaffected; the pair is not common-centroid."""
    orig = placement.rows

    def rows(s=None):
        plan = orig(s)
        out = []
        for r in plan:
            if "A_M1a" in r:
                r = [{"A_M2a": "A_M1b", "A_M1b": "A_M2a", "B_M2a": "B_M1b", "B_M1b": "B_M2a"}.get(n, n) for n in r]
            out.append(r)
        return out
    placement.rows = rows
    try:
        placement.place(Path(dst), Path(src).parent / "devices")
    finally:
        placement.rows = orig
    return Path(dst)


FAULTS = {**{k: so.FAULTS[k] for k in ("spacing", "missized_rg", "open_input", "guard_cut")},
          "pair_aabb": pair_aabb}


@functools.cache
def graded() -> dict:
    """{"reference", "stub", <fault>...: CompletedProcess}, and "ref_gds": the reference GDS."""
    d = _tmp()
    ref_k = () if LONG else ("-k", " and ".join(f"not {t}" for t in REF_LONG_ONLY))
    stub_k = () if LONG else ("-k", " or ".join(STUB_TESTS))
    with ThreadPoolExecutor(2) as ex:
        stub = ex.submit(grade, "stub", *stub_k)
        ref = ex.submit(grade, "reference", *ref_k)
        ref_gds = so.FLOW.build_into(d / "ref" / f"{TOP}.gds")       # devices in d/ref/devices
        futs = {}
        for k, tests in FAULT_TESTS.items():
            FAULTS[k](ref_gds, d / k / f"{TOP}.gds")
            futs[k] = ex.submit(grade, d / k, "-k", " or ".join(tests))
        out = {"reference": ref.result(), "stub": stub.result(), "ref_gds": ref_gds}
        out.update({k: f.result() for k, f in futs.items()})
    return out
