"""Lab 02 grader proofs: passes the reference element, fails the stub, a mis-sized capacitor and a
ladder with an ideal capacitor in it (planted by editing a copy of the schematic), and the issue-9
classes: Tcl in a schematic, dot-cards in the netlist, a body on the wrong net, stale outputs, a
missing kit or tool (tests/submissions/lab02/README.md)."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tests import gradelib

ROOT = Path(__file__).resolve().parents[1]
REF = ROOT / "blocks/element"


def grade(submission: str | Path) -> subprocess.CompletedProcess:
    return gradelib.grade("02", submission)


def copy_ref(tmp_path) -> Path:
    d = tmp_path / "sub"
    d.mkdir()
    for ext in ("sch", "sym"):
        shutil.copy(REF / f"cpe_element.{ext}", d)
    return d


def test_reference_passes():
    p = grade("reference")
    assert p.returncode == 0, p.stdout[-3000:]


def test_stub_fails():
    p = grade("stub")
    assert p.returncode == 1, p.stdout[-3000:]
    assert "elem_phase" in p.stdout or "elem_ca_nominal" in p.stdout


def test_missized_capacitor_fails(tmp_path):
    d = copy_ref(tmp_path)
    sch = d / "cpe_element.sch"
    text = sch.read_text()
    new, n = re.subn(r"(name=M2\n(?:[^}]*?\n)?)mult=(\d+)", lambda m: f"{m.group(1)}mult={3 * int(m.group(2))}",
                     text, count=1)
    assert n == 1
    sch.write_text(new)
    p = grade(d)
    assert p.returncode == 1, p.stdout[-3000:]
    assert "test_elem_phase" in p.stdout and "elem_phase" in p.stdout


def test_ideal_capacitor_fails(tmp_path):
    d = copy_ref(tmp_path)
    sch = d / "cpe_element.sch"
    sch.write_text(sch.read_text() +
                   "C {capa.sym} 3000 0 0 0 {name=C9\nm=1\nvalue=5p}\n"
                   "C {lab_pin.sym} 3000 -30 0 0 {name=lx1 sig_type=std_logic lab=IN}\n"
                   "C {lab_pin.sym} 3000 30 0 0 {name=lx2 sig_type=std_logic lab=RET}\n")
    p = grade(d)
    assert p.returncode == 1, p.stdout[-3000:]
    assert "test_only_kit_devices" in p.stdout and "C9" in p.stdout


# ---- issue 9: strict netlists, right for the right reason, clean runs ---------------------------
PLANTED = ROOT / "tests/submissions/lab02"


def planted(tmp_path, case, marker=None):
    d = copy_ref(tmp_path)
    src = PLANTED / case
    for f in src.iterdir():
        if f.name != "append.sch":
            shutil.copy(f, d)
    extra = (src / "append.sch").read_text().replace("@MARKER@", str(marker or tmp_path / "marker"))
    sch = d / "cpe_element.sch"
    sch.write_text(sch.read_text() + extra)
    return d


def failed(out):
    return [ln for ln in out.splitlines() if ln.startswith("FAILED ")]


def test_tcleval_schematic_refused_before_xschem(tmp_path):
    marker = tmp_path / "xschem_ran_my_tcl"
    p = grade(planted(tmp_path, "tcleval", marker))
    assert p.returncode == 1, p.stdout[-3000:]
    assert "your schematic was refused" in p.stdout and "tcleval(...)" in p.stdout, p.stdout[-3000:]
    assert not marker.exists()


@pytest.mark.parametrize("case, card", [("inc_ideal", ".inc"), ("temp27", ".temp"), ("control_shell", ".control")])
def test_dot_cards_refused(tmp_path, case, card):
    marker = tmp_path / "ngspice_ran_my_shell"
    p = grade(planted(tmp_path, case, marker))
    assert p.returncode == 1, p.stdout[-3000:]
    assert f"the card {card} is not accepted in a student netlist" in p.stdout, p.stdout[-3000:]
    assert "nothing of it was simulated" in p.stdout
    assert "Rhidden" not in p.stdout            # the included file's contents are never echoed
    assert not marker.exists()


def test_body_on_ret_fails_topology(tmp_path):
    d = copy_ref(tmp_path)
    sch = d / "cpe_element.sch"
    text = sch.read_text()
    labs = re.findall(r"C \{lab_pin.sym\} 1420 180 0 0 \{name=l\d+ sig_type=std_logic lab=PW\}", text)  # M4's body pin
    assert len(labs) == 1
    lab = labs[0]
    sch.write_text(text.replace(lab, lab.replace("lab=PW", "lab=RET")))
    p = grade(d)
    assert p.returncode == 1, p.stdout[-3000:]
    assert "FAILED labs/02/test_grader.py::test_topology" in p.stdout, p.stdout[-3000:]
    assert "XM4: body on net RET, the lab's topology puts every gate capacitor's body on" in p.stdout


def test_stale_outputs_not_accepted(tmp_path):
    """A good run, then a schematic that cannot simulate graded in the same work folder: the earlier
    run's outputs must not carry it through."""
    d = copy_ref(tmp_path)
    assert grade(d).returncode == 0
    sch = d / "cpe_element.sch"
    text = sch.read_text()
    # gate length 25 um: beyond the model's bins (L <= ~20.19 um), ngspice finds no model
    new, n = re.subn(r"(name=M1\nL=)20\n", r"\g<1>25\n", text, count=1)
    assert n == 1
    sch.write_text(new)
    p = grade(d)
    assert p.returncode == 1, p.stdout[-3000:]
    assert "simulating your element failed" in p.stdout, p.stdout[-3000:]


def test_missing_kit_is_one_line(tmp_path):
    p = gradelib.grade("02", "reference", env={"PDK_ROOT": str(tmp_path / "no_kit")})
    assert p.returncode == 1, p.stdout[-3000:]
    assert "SKY130 kit not found" in p.stdout and "Traceback" not in p.stdout, p.stdout[-3000:]


def test_missing_tool_is_one_line():
    p = gradelib.grade("02", "reference", env={"CPELAB_XSCHEM": "xschem-not-installed"})
    assert p.returncode == 1, p.stdout[-3000:]
    assert "required tool 'xschem' is not on PATH" in p.stdout and "Traceback" not in p.stdout
