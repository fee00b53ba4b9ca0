"""Sign-off of the level shifter layout ls_1v8_3v3 (cpelab.signoff) and its planted faults:
a spacing cut fails DRC (Magic and KLayout), an open fails LVS, a cut guard ring fails the
structure check."""
import os

import pytest

from blocks.clocks import layout as L

# long form only (CPELAB_LONG=1): in CI the whole clock cell (tests/test_clocks_clockcell.py) signs
# off with both cells inside it and carries the planted faults
pytestmark = pytest.mark.skipif(os.environ.get("CPELAB_LONG") != "1",
                                reason="long form: CPELAB_LONG=1 (the clock cell test covers the cells in CI)")


@pytest.fixture(scope="module")
def gds():
    return L.FLOW.build_layout()


@pytest.fixture(scope="module")
def signoff(gds):
    return L.FLOW.signoff(pex_mode=None, gds=gds)


def test_reference_signs_off(signoff):
    assert signoff["drc_magic"] == 0
    assert signoff["drc_klayout"] == 0
    assert signoff["lvs_pass"], signoff["lvs_lines"]
    assert signoff["lvs_devices"] == "counts and sizes equal"
    assert signoff["structure"] == "ok"
    assert signoff["pass"]


def test_spacing_cut_fails_drc(gds, tmp_path):
    bad = L.FAULTS["spacing"](gds, tmp_path / "spacing.gds")
    assert L.FLOW.run_drc_magic(bad, work=tmp_path / "m") > 0
    assert L.FLOW.run_drc_klayout(bad, work=tmp_path / "k") > 0


def test_open_fails_lvs(gds, tmp_path):
    bad = L.FAULTS["open"](gds, tmp_path / "open.gds")
    assert not L.FLOW.run_lvs(bad, work=tmp_path / "lvs")["pass"]


def test_guard_cut_fails_structure(gds, tmp_path):
    bad = L.FAULTS["guard_cut"](gds, tmp_path / "guard.gds")
    assert L.FLOW.check_structure(bad)


def test_divider_pnr_signs_off():
    """The hd divider placed and routed by OpenROAD from the kit's cells: Magic drc(full) and the
    KLayout deck clean (tap cells in every row), LVS with the hd cells compared at their own level."""
    from blocks.clocks import pnr as P
    g = P.DIV_FLOW.build_layout()
    assert P.DIV_FLOW.run_drc_magic(g) == 0
    assert P.DIV_FLOW.run_drc_klayout(g) == 0
    r = P.DIV_FLOW.run_lvs(g)
    assert r["pass"], r["lines"][-4:]
    assert r["devices"] == []
