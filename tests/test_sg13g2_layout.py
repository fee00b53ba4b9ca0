"""SG13G2 layout sign-off with the kit's KLayout decks: DRC zero, LVS clean, area row; planted faults:
a spacing cut fails DRC, an open net fails LVS.

The clean check runs the kit's whole DRC deck (every FEOL/BEOL table, off-grid, angle, forbidden,
pin and the extra "maximal" rule set; density off: a full-chip rule) in one KLayout process
(--mp=1, deep mode).  The planted spacing cut only needs to be seen failing: it runs the gatpoly and
metal1 tables."""
import pytest

from blocks.element_sg13g2 import signoff
from cpelab import spec

@pytest.fixture(scope="module")
def gds():
    return signoff.build()


def test_area_row(gds):
    info = signoff.layout_info(gds)
    ok, msg = spec.load()["elem_area"].for_kit("sg13g2").judge(info["area_mm2"])
    assert ok, msg
    committed = signoff.LAYOUT_INFO.read_text()
    assert f'"iso_w_um": {info["iso_w_um"]}' in committed, "layout/layout_info.json is stale (schematic isolbox size)"


def test_drc_clean(gds):
    d = signoff.drc(gds, mp=1)
    assert d["count"] == 0, f"kit DRC: {d['rules']} (results in {d['run_dir']})"


def test_spacing_cut_fails_drc():
    bad = signoff.build("spacing")
    d = signoff.drc(bad, tables=("gatpoly", "metal1"), mp=1)
    assert d["count"] > 0 and ("Gat.b" in d["rules"] or "M1.b" in d["rules"]), d


def test_lvs_clean(gds):
    r = signoff.lvs(gds)
    assert r["match"], r


def test_open_net_fails_lvs():
    bad = signoff.build("open")
    r = signoff.lvs(bad)
    assert not r["match"] and not r["circuit_match"], r


def test_magic_extraction_holds_the_element(gds, tmp_path):
    # the post-extraction netlist (Magic, C only) has every finger, segment and pin, or it is an error
    from blocks.element_sg13g2 import pex
    from cpelab.spice import SimulationError
    net = pex.extract(gds, out_dir=tmp_path / "pex")
    text = net.read_text()
    assert text.count(" sg13_hv_nmos ") == 101 and text.count(" rppd ") == 350
    assert ".subckt cpe_element_sg13g2 IN RET VB ISO" in text
    # planted fault: the IN label left out -> the extraction has no IN net -> a clear error
    bad = signoff.build("nolabel")
    with pytest.raises(SimulationError, match="no net named \\['IN'\\]"):
        pex.extract(bad, out_dir=tmp_path / "pex_nolabel")
