"""SG13G2 layout sign-off through the shared flow (cpelab.signoff, kit "ihp-sg13g2"): both DRCs zero,
the LVS of record (Magic + netgen with the kit's set-up, exact device counts and sizes) clean, the
kit's KLayout LVS as a second opinion, the drawn ISO tie (geometric), the area row.  Planted faults:
a spacing cut fails both DRCs; an open net fails both LVS; the nBuLay left out (p-well no longer
isolated) fails the LVS of record; one gate finger missing from the reference fails the device
comparison; the NWell ring left out fails the ISO tie check.

The clean KLayout DRC runs the kit's whole deck (every FEOL/BEOL table, off-grid, angle, forbidden,
pin and the extra "maximal" rule set; density off: a full-chip rule) in one process (--mp=1).  The
planted spacing cut only needs to be seen failing: it runs the gatpoly and metal1 tables."""
import os
import re

import klayout.db as kdb
import pytest

from blocks.element_sg13g2 import signoff
from blocks.element_sg13g2.block import FLOW, KIT_DEVICES, TOP
from cpelab import spec
from cpelab.signoff import lvs as slvs

# the KLayout LVS second opinion runs in the long form only (CPELAB_LONG=1; `make element_sg13g2-signoff`
# and the long datasheet run it too): CI keeps every check of record and its planted fault
long_only = pytest.mark.skipif(os.environ.get("CPELAB_LONG") != "1", reason="long form (CPELAB_LONG=1)")


@pytest.fixture(scope="module")
def gds():
    return FLOW.build_layout()


@pytest.fixture(scope="module")
def lvs_clean(gds):
    return FLOW.run_lvs(gds, work=gds.parent / "lvs_test")


def test_area_row(gds):
    info = signoff.layout_info(gds)
    ok, msg = spec.load()["elem_area"].for_kit("sg13g2").judge(info["area_mm2"])
    assert ok, msg
    committed = signoff.LAYOUT_INFO.read_text()
    assert f'"iso_w_um": {info["iso_w_um"]}' in committed, "layout/layout_info.json is stale (schematic isolbox size)"


def test_klayout_drc_clean(gds):
    d = signoff.drc(gds, mp=1)
    assert d["count"] == 0, f"kit DRC: {d['rules']} (results in {d['run_dir']})"


def test_magic_drc_clean(gds):
    assert FLOW.run_drc_magic(gds, work=gds.parent / "drc_magic_test") == 0


def test_spacing_cut_fails_both_drcs(gds):
    bad = FLOW.cell.faults["spacing"](gds, gds.parent / "f_spacing" / f"{TOP}.gds")
    d = signoff.drc(bad, tables=("gatpoly", "metal1"), mp=1)
    assert d["count"] > 0 and ("Gat.b" in d["rules"] or "M1.b" in d["rules"]), d
    assert FLOW.run_drc_magic(bad, work=bad.parent / "drc_magic") > 0


def test_lvs_of_record_clean_with_exact_devices(lvs_clean):
    r = lvs_clean
    assert r["pass"] and r["netgen_pass"] and not r["devices"], (r["lines"], r["devices"])
    n = slvs.summarize(slvs.device_table(r["layout_netlist"], TOP, KIT_DEVICES))
    assert n["sg13_hv_nmos"]["count"] == 101 and n["rppd"]["count"] == 350


def test_missing_finger_fails_device_comparison(lvs_clean, tmp_path):
    # planted: one finger fewer in the reference (ng 17 -> 16, W per finger kept)
    text = lvs_clean["schematic"].read_text()
    m = re.search(r"^(XM1_1 .*?)w=([0-9.]+)u(.*?)ng=17", text, flags=re.M)
    assert m
    w16 = float(m.group(2)) * 16 / 17
    bad = tmp_path / "ref_missing_finger.spice"
    bad.write_text(text.replace(m.group(0), f"{m.group(1)}w={w16:.4f}u{m.group(3)}ng=16", 1))
    probs = slvs.compare_devices(lvs_clean["layout_netlist"], bad, TOP, KIT_DEVICES, exact=True)
    assert any("sg13_hv_nmos" in p and "devices" in p for p in probs), probs


@pytest.fixture(scope="module")
def open_gds(gds):
    return FLOW.cell.faults["open"](gds, gds.parent / "f_open" / f"{TOP}.gds")


def test_open_net_fails_lvs_of_record(open_gds):
    r = FLOW.run_lvs(open_gds, work=open_gds.parent / "lvs")
    assert not r["pass"], r["lines"]


@long_only
def test_open_net_fails_klayout_lvs(open_gds):
    k = signoff.lvs(open_gds)
    assert not k["match"] and not k["circuit_match"], k


def test_no_nbulay_fails_lvs_of_record(gds):
    bad = FLOW.cell.faults["nobulay"](gds, gds.parent / "f_nobulay" / f"{TOP}.gds")
    r = FLOW.run_lvs(bad, work=bad.parent / "lvs")
    assert not r["pass"] and r["pin_mismatch"], r["lines"]
    sub = re.search(r"(?im)^\.subckt\s+\S+\s+(.*)$", r["layout_netlist"].read_text()).group(1).split()
    assert "RET" not in sub, f"RET must have merged into the substrate/VB net: pins {sub}"


@long_only
def test_klayout_lvs_second_opinion_clean(gds):
    r = signoff.lvs(gds)
    assert r["match"], r


def test_iso_tie_geometric_check(gds, tmp_path):
    assert signoff.iso_tie(gds)["iso_tied"]
    # planted: the NWell ring left out -> the ISO metal no longer reaches N+ tap in NWell over nBuLay
    ly = kdb.Layout()
    ly.read(str(gds))
    ly.top_cell().clear(ly.find_layer(31, 0))
    bad = tmp_path / "no_nwell.gds"
    ly.write(str(bad))
    r = signoff.iso_tie(bad)
    assert not r["iso_tied"], r


def test_magic_extraction_holds_the_element(gds, tmp_path):
    # the post-extraction netlist (Magic, C only) has every finger, segment and pin, or it is an error
    from blocks.element_sg13g2 import pex
    from cpelab.spice import SimulationError
    net = pex.extract(gds, out_dir=tmp_path / "pex")
    text = net.read_text()
    assert text.count(" sg13_hv_nmos ") == 101 and text.count(" rppd ") == 350
    assert ".subckt cpe_element_sg13g2 IN RET VB ISO" in text
    # planted fault: the IN label left out -> the extraction has no IN net -> a clear error
    bad = FLOW.cell.faults["nolabel"](gds, tmp_path / "nolabel" / f"{TOP}.gds")
    with pytest.raises(SimulationError, match="no net named \\['IN'\\]"):
        pex.extract(bad, out_dir=tmp_path / "pex_nolabel")
