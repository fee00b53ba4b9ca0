"""Sign-off of the whole clock cell chop_clk (hd divider placed and routed by OpenROAD from the
kit cells in its own isolated p-well, two drawn level shifters, AVSS guard ring) and its planted
faults: a spacing cut fails DRC (Magic and KLayout), an open fails LVS, a cut guard ring fails
the structure check."""
import pytest

from blocks.clocks import clockcell as C


@pytest.fixture(scope="module")
def gds():
    return C.FLOW.build_layout()


@pytest.fixture(scope="module")
def signoff(gds):
    return C.FLOW.signoff(pex_mode=None, gds=gds)


def test_clock_cell_signs_off(signoff):
    assert signoff["drc_magic"] == 0
    assert signoff["drc_klayout"] == 0
    assert signoff["lvs_pass"], signoff["lvs_lines"]
    assert signoff["structure"] == "ok"
    assert signoff["pass"]


def test_spacing_cut_fails_drc(gds, tmp_path):
    bad = C.FAULTS["spacing"](gds, tmp_path / "spacing.gds")
    assert C.FLOW.run_drc_magic(bad, work=tmp_path / "m") > 0
    assert C.FLOW.run_drc_klayout(bad, work=tmp_path / "k") > 0


def test_open_fails_lvs(gds, tmp_path):
    bad = C.FAULTS["open"](gds, tmp_path / "open.gds")
    assert not C.FLOW.run_lvs(bad, work=tmp_path / "lvs")["pass"]


def test_guard_cut_fails_structure(gds, tmp_path):
    bad = C.FAULTS["guard_cut"](gds, tmp_path / "guard.gds")
    assert C.FLOW.check_structure(bad)
