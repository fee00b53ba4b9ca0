"""Lab 04 grader proofs (issue 10): the grader passes the reference amplifier and fails the stub,
a mis-phased demodulator (CH2/CH3 on the other phase), a mis-sized gain resistor (Rg units 3 %
long) and an amplifier made of ideal op-amps (VCVS) with ideal resistors.  Variants are written by
blocks.amplifier.design (the same generator as the block) or by hand into tmp folders."""
import dataclasses
import shutil
from pathlib import Path

from blocks.amplifier import design
from tests import gradelib

ROOT = Path(__file__).resolve().parents[1]


def grade(sub, *extra):
    return gradelib.grade("04", sub, *extra)


def variant(tmp_path, **kw) -> Path:
    d = tmp_path / "sub"
    design.write(d, dataclasses.replace(design.Sizes(), **kw), note="lab 04 proof variant")
    return d


def test_reference_passes():
    p = grade("reference")
    assert p.returncode == 0, p.stdout[-3000:]
    assert "4 passed" in p.stdout


def test_stub_fails():
    p = grade("stub")
    assert p.returncode != 0, p.stdout[-3000:]
    assert "holds no device" in p.stdout


def test_misphased_demodulator_fails(tmp_path):
    p = grade(variant(tmp_path, demod_swap=True))
    assert p.returncode == 1, p.stdout[-3000:]
    assert "FAILED labs/04/test_grader.py::test_amp_offset" in p.stdout
    assert "FAILED labs/04/test_grader.py::test_amp_gain" in p.stdout
    assert "test_only_kit_devices" not in p.stdout.split("short test summary")[-1]


def test_missized_gain_resistor_fails(tmp_path):
    p = grade(variant(tmp_path, rg_scale=1.03), "-k", "gain or pins or kit")
    assert p.returncode == 1, p.stdout[-3000:]
    assert "FAILED labs/04/test_grader.py::test_amp_gain" in p.stdout and "amp_gain" in p.stdout


def ideal_opamp_schematic(d: Path) -> Path:
    """Two VCVS op-amps (gain 1e5) and ideal resistors in the same three-op-amp first stage:
    Rg 13.9 kOhm, R2 687.5 kOhm per side (1 + 2 R2/Rg = 100).  No clocks used."""
    d.mkdir(parents=True, exist_ok=True)
    L = [f"C {{iopin.sym}} -400 {i * 40} 0 0 {{name=p{i + 1} lab={pin}}}" for i, pin in enumerate(design.PINS)]
    k = 0

    def lab(x, y, net):
        nonlocal k
        k += 1
        L.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{k} sig_type=std_logic lab={net}}}")

    for i, (name, out, cp, cm) in enumerate((("E1", "OUTP", "INP", "FBP"), ("E2", "OUTN", "INN", "FBN"))):
        x = 200 + 300 * i
        L.append(f"C {{vcvs.sym}} {x} 0 0 0 {{name={name} value=1e5}}")
        lab(x, -30, out); lab(x, 30, "AVSS"); lab(x - 40, -20, cp); lab(x - 40, 20, cm)
    for i, (name, a, b, v) in enumerate((("R1", "FBP", "FBN", "13.889k"), ("R2", "OUTP", "FBP", "687.5k"),
                                          ("R3", "OUTN", "FBN", "687.5k"))):
        x = 200 + 300 * i
        L.append(f"C {{res.sym}} {x} 300 0 0 {{name={name} value={v} m=1}}")
        lab(x, 270, a); lab(x, 330, b)
    (d / "chopper_ia.sch").write_text(design.HEADER + "K {}\nV {}\nS {}\n" + "\n".join(L) + "\n")
    shutil.copy(design.HERE / "chopper_ia.sym", d / "chopper_ia.sym")
    return d


def test_ideal_opamp_amplifier_fails(tmp_path):
    p = grade(ideal_opamp_schematic(tmp_path / "sub"))
    assert p.returncode == 1, p.stdout[-3000:]
    assert "FAILED labs/04/test_grader.py::test_only_kit_devices" in p.stdout
    assert "not kit devices" in p.stdout
    # it is never simulated (its figures would be ideal)
    assert "not simulated" in p.stdout
