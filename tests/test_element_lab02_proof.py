"""Lab 02 grader proofs: passes the reference element, fails the stub, a mis-sized capacitor and a
ladder with an ideal capacitor in it (planted by editing a copy of the schematic)."""
import re
import shutil
import subprocess
from pathlib import Path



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
