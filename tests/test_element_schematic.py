"""The committed element schematic is current with the sizing; its netlists hold only kit devices."""
import re

import pytest

from blocks.element import netlists, schematic as element_schematic
from blocks.element.block import KIT_DEVICES
from cpelab import netlist
from blocks.element.sizing import element_sizing


def test_committed_schematic_is_current(tmp_path):
    sch, sym = element_schematic.write(tmp_path)
    for new in (sch, sym):
        old = element_schematic.REF / new.name
        assert old.is_file(), f"{old} missing: run python -m blocks.element.schematic"
        assert old.read_text() == new.read_text(), (
            f"{old} is not what the current sizing gives: run python -m blocks.element.schematic")


def test_stale_schematic_is_caught(tmp_path):
    """The check above can fail: a sizing change (one finger more on C2) changes the schematic."""
    s = element_sizing()
    s.caps[1].nf += 1
    sch, _ = element_schematic.write(tmp_path, s)
    assert sch.read_text() != (element_schematic.REF / sch.name).read_text()


def _lines(path):
    text = path.read_text()
    return text, [ln for ln in re.sub(r"\n\+", " ", text).splitlines() if ln.strip() and ln[0] not in "*."]


def test_netlists_have_subckt_and_kit_devices_only():
    for lvs in (False, True):
        path = netlists.netlist(lvs=lvs)
        text, lines = _lines(path)
        assert ".subckt cpe_element IN RET VB DNW" in text
        assert netlist.ideal_elements(text, KIT_DEVICES) == [], f"{path}: non-kit elements"
        assert all(ln.split()[0][0] in "Xx" for ln in lines)


def test_gate_area_and_resistors_match_sizing():
    s = element_sizing()
    text, lines = _lines(netlists.netlist())
    area = 0.0
    nres = 0
    for ln in lines:
        kv = dict(t.split("=", 1) for t in ln.split() if "=" in t)
        if ln.split()[0].upper().startswith(("XMD", "XRD")):
            continue              # dummies (checked in tests/test_element_dummies.py)
        if "nfet_g5v0d10v5" in ln:
            area += float(kv["W"]) * float(kv["L"]) * float(kv["m"])
            assert kv["m"] == kv["mult"], "m and mult must agree (m multiplies, mult scales mismatch)"
        if "res_xhigh_po_0p35" in ln or ("res_xhigh_po_1p41" in ln and not ln.startswith("XRlim ")):
            nres += 1
    assert area == pytest.approx(s.gate_area_um2(), rel=1e-6)
    assert nres == sum(r.units for r in s.res)


@pytest.mark.parametrize("line", ["C1 IN RET 10p", "R9 IN g1 1k", "Bx IN RET i=v(IN)*1u", "S1 IN RET c 0 sw",
                                  "XC1 IN RET sky130_fd_pr__cap_mim_m3_1 W=10 L=10", ".include ideal.lib"])
def test_ideal_element_is_caught(line):
    text = netlists.netlist().read_text().replace(".ends", line + "\n.ends")
    assert netlist.ideal_elements(text, KIT_DEVICES), f"{line!r} not flagged"


def test_bad_schematic_gives_clear_error(tmp_path):
    bad = tmp_path / "broken.sch"
    bad.write_text("this is not a schematic\n")
    with pytest.raises(netlist.NetlistError, match="broken.sch"):
        netlist.netlist_schematic(bad, tmp_path / "out")
