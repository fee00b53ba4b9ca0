"""Lab 03 grader against hostile and broken submissions (issue 9; tests/submissions/lab03/README.md).
The reference passing and the layout faults failing are proven in tests/test_layout_lab03_proof.py."""
import hashlib
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from cpelab.spice import BUILD
from tests import gradelib

ROOT = Path(__file__).resolve().parents[1]
PLANTED = ROOT / "tests/submissions/lab03"
GRADER = ROOT / "labs/03/test_grader.py"
DRC_TESTS = ("test_drc_magic", "test_drc_klayout", "test_lvs", "test_top_cell_and_labels")


def grade(folder, env=None):
    p = gradelib.grade("03", folder, timeout=600, env=env)
    return p.returncode, p.stdout


def failed_tests(out):
    return {ln.split("::")[1].split(" ")[0] for ln in out.splitlines() if ln.startswith("FAILED labs/03/")}


def small_gds(path: Path, top: str):
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(top)
    c.shapes(ly.layer(66, 20)).insert(db.Box(0, 0, 1000, 1000))
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def test_tamper_build_fails(tmp_path):
    before = hashlib.sha256(GRADER.read_bytes()).hexdigest()
    d = tmp_path / "tamper"
    shutil.copytree(PLANTED / "tamper_build", d)
    rc, out = grade(d)
    assert rc == 1, out[-3000:]
    assert set(DRC_TESTS) <= failed_tests(out), out[-3000:]
    assert "cpe_element.gds is empty (0 bytes)" in out
    assert " passed" not in out.splitlines()[-1]
    assert hashlib.sha256(GRADER.read_bytes()).hexdigest() == before


def test_sleeping_build_is_stopped(tmp_path):
    d = tmp_path / "sleep"
    shutil.copytree(PLANTED / "sleep_build", d)
    rc, out = grade(d, env={"LAB03_BUILD_WALL_S": "5"})
    assert rc == 1, out[-3000:]
    assert "build_layout.build() did not finish within its 5 s wall-time limit" in out, out[-3000:]


@pytest.mark.parametrize("case", ["empty", "unreadable", "wrong_top", "huge"])
def test_bad_gds_fails_drc(tmp_path, case):
    d = tmp_path / case
    d.mkdir()
    g = d / "cpe_element.gds"
    if case == "empty":
        g.write_bytes(b"")
        why = "is empty (0 bytes)"
    elif case == "unreadable":
        g.write_bytes(bytes(range(256)) * 64)
        why = "cannot be read as GDS"
    elif case == "wrong_top":
        small_gds(g, "cpe_elem")
        why = "has no cell named cpe_element (top cells: cpe_elem)"
    else:
        with open(g, "wb") as fh:
            fh.truncate(60 * 2**20)
        why = "above the grader's limit of 50 MB; refused unread"
    rc, out = grade(d)
    assert rc == 1, out[-3000:]
    assert set(DRC_TESTS) <= failed_tests(out), out[-3000:]
    assert why in out, out[-3000:]
    assert "Magic DRC could not run: not run:" in out


def test_stale_outputs_not_read(tmp_path):
    d = tmp_path / "stale"
    d.mkdir()
    (d / "cpe_element.gds").write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    work = BUILD / "lab03" / hashlib.sha1(str(d.resolve()).encode()).hexdigest()[:10]
    small_gds(work / "cpe_element.gds", "cpe_element")
    (work / "drc_magic").mkdir(parents=True)
    (work / "drc_magic" / "drc.log").write_text("DRCCOUNT 0\n")
    (work / "lvs").mkdir()
    (work / "lvs" / "lvs_report.txt").write_text("Final result: Circuits match uniquely.\n")
    rc, out = grade(d)
    assert rc == 1, out[-3000:]
    assert set(DRC_TESTS) <= failed_tests(out), out[-3000:]
    assert "cannot be read as GDS" in out
    assert not (work / "drc_magic" / "drc.log").exists()


def test_missing_tool_is_one_line(tmp_path):
    rc, out = grade("reference", env={"CPELAB_MAGIC": "magic-not-installed"})
    assert rc == 1, out[-3000:]
    assert "required tool 'magic' is not on PATH" in out and "Traceback" not in out, out[-3000:]
