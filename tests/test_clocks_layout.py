"""Sign-off of the clock cell chop_clk (hd divider placed and routed by OpenROAD from the kit cells,
in its own isolated p-well; two drawn level shifters; AVSS guard ring) and of the level shifter
ls_1v8_3v3 alone, with planted faults: a spacing cut fails DRC (Magic and KLayout), an open fails
LVS, a cut guard ring fails the structure check.  CI runs the clock cell (both cells inside it);
the shifter and the divider alone run in the long form (CPELAB_LONG=1)."""
import os

import pytest

from blocks.clocks import clockcell, layout

LONG = os.environ.get("CPELAB_LONG") == "1"
long_only = pytest.mark.skipif(not LONG, reason="long form: CPELAB_LONG=1 (the clock cell covers it in CI)")
CELLS = [pytest.param(clockcell, id="chop_clk"), pytest.param(layout, id="ls_1v8_3v3", marks=long_only)]


@pytest.fixture(scope="module", params=CELLS)
def cell(request):
    mod = request.param
    gds = mod.FLOW.build_layout()
    return mod, gds, mod.FLOW.signoff(pex_mode=None, gds=gds)


def test_reference_signs_off(cell):
    _, _, so = cell
    assert so["drc_magic"] == 0
    assert so["drc_klayout"] == 0
    assert so["lvs_pass"], so["lvs_lines"]
    assert so["structure"] == "ok"
    assert so["pass"], so


def test_spacing_cut_fails_drc(cell, tmp_path):
    mod, gds, _ = cell
    bad = mod.FAULTS["spacing"](gds, tmp_path / "spacing.gds")
    assert mod.FLOW.run_drc_magic(bad, work=tmp_path / "m") > 0
    assert mod.FLOW.run_drc_klayout(bad, work=tmp_path / "k") > 0


def test_open_fails_lvs(cell, tmp_path):
    mod, gds, _ = cell
    bad = mod.FAULTS["open"](gds, tmp_path / "open.gds")
    assert not mod.FLOW.run_lvs(bad, work=tmp_path / "lvs")["pass"]


def test_guard_cut_fails_structure(cell, tmp_path):
    mod, gds, _ = cell
    bad = mod.FAULTS["guard_cut"](gds, tmp_path / "guard.gds")
    assert mod.FLOW.check_structure(bad)


@long_only
def test_divider_pnr_signs_off():
    """The hd divider alone: Magic drc(full) and the KLayout deck clean (tap cells in every row), LVS
    with the hd cells compared at their own level, cell counts exact."""
    from blocks.clocks import pnr
    g = pnr.DIV_FLOW.build_layout()
    assert pnr.DIV_FLOW.run_drc_magic(g) == 0
    assert pnr.DIV_FLOW.run_drc_klayout(g) == 0
    r = pnr.DIV_FLOW.run_lvs(g)
    assert r["pass"], r["lines"][-4:]
    assert r["devices"] == []
