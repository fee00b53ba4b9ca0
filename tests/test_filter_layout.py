"""frac_lpf layout (blocks/filter/placement.py: the SK section, the element's own layout as a subcell):
Magic DRC (drc(full)), LVS (flat reference, exact device counts and sizes), structure (the element's
isolated p-well ring), connectivity through conductors, pins at the edge and the C-only post-layout
AC rows at tt 27 C pass on the reference; each planted fault (blocks/filter/faults.py, a COPY or a
rebuild) fails the check meant to catch it.

CI (run 2 at a time): reference Magic DRC, LVS, structure/connectivity/pins, C-only PEX + AC at
tt 27 C (three bias points), the met3 spacing fault (DRC on the track band) and R2 mis-sized (the
reference extraction against a reference netlist with R2 1.29x long).  CPELAB_LONG=1 adds the
KLayout kit deck (feol, beol, offgrid; ~2 min), the open X track and R2 drawn 1.29x long in the
layout (each a full LVS).  The three-corner pre/post table is `make filter-pex`
(and the datasheet)."""
import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from blocks.filter import benches as B
from blocks.filter import faults as F
from blocks.filter import postlayout as PL
from blocks.filter.block import FLOW as flow
from blocks.filter.block import LAYOUT_DRAWN, LAYOUT_MISSING
from cpelab import spec
from cpelab.signoff import lvs
from cpelab.spice import BUILD

pytestmark = pytest.mark.skipif(not LAYOUT_DRAWN, reason=LAYOUT_MISSING)

ROWS = spec.load()
WORK = (BUILD / "filter/layout_tests").resolve()
LONG = os.environ.get("CPELAB_LONG") == "1"


@pytest.fixture(scope="module")
def ref_gds():
    return flow.build_into(WORK / "ref" / "frac_lpf.gds")


@pytest.fixture(scope="module")
def sch():
    return flow.schematic_netlist("sizing")


@pytest.fixture(scope="module")
def runs(ref_gds, sch):
    """Every tool run of this module, 2 at a time (CI has 2 cores): reference DRC, LVS, connectivity
    and C-only extraction, the spacing fault's DRC on the track band (and with CPELAB_LONG=1 the
    KLayout deck, the open X track and R2 drawn long, each a full LVS)."""
    base = F.tracks(ref_gds, WORK / "spacing" / "base.gds")
    bad = F.spacing(base, WORK / "spacing" / "frac_lpf.gds")
    jobs = {"magic": (flow.run_drc_magic, ref_gds, WORK / "ref" / "drc_magic"),
            "lvs": (flow.run_lvs, ref_gds, sch, WORK / "ref" / "lvs"),
            "pex": (flow.extract_for_bench, ref_gds, "c", WORK / "ref" / "pex_c"),
            "conn": (flow.check_connectivity, ref_gds),
            "sp_base": (flow.run_drc_magic, base, WORK / "spacing" / "drc_base"),
            "sp_bad": (flow.run_drc_magic, bad, WORK / "spacing" / "drc_bad")}
    if LONG:
        jobs["klayout"] = (flow.run_drc_klayout, ref_gds, WORK / "ref" / "drc_klayout")
        op = F.open_x(ref_gds, WORK / "open" / "frac_lpf.gds")
        jobs["open"] = (flow.run_lvs, op, sch, WORK / "open" / "lvs")
        r2 = F.r2_long(ref_gds, WORK / "r2_long" / "frac_lpf.gds")
        jobs["r2_long"] = (flow.run_lvs, r2, sch, WORK / "r2_long" / "lvs")
    with ThreadPoolExecutor(2) as ex:
        fut = {k: ex.submit(f, *a) for k, (f, *a) in jobs.items()}
        return {k: v.result() for k, v in fut.items()}


def test_reference_drc_magic_is_clean(runs):
    assert runs["magic"] == 0, runs["magic"]


@pytest.mark.skipif(not LONG, reason="long form only (CPELAB_LONG=1, ~2 min); make filter-signoff runs it")
def test_reference_drc_klayout_is_clean(runs):
    assert runs["klayout"] == 0, runs["klayout"]


def test_reference_lvs_matches_with_exact_device_counts(runs):
    r = runs["lvs"]
    assert r["pass"] and r["match_unique"] and not r["devices"], (r["lines"], r["devices"])


def test_reference_structure_connectivity_and_pins(ref_gds, runs):
    assert flow.check_structure(ref_gds) == []
    assert runs["conn"] == []
    for name, fn in flow.cell.extra_checks:
        assert list(fn(ref_gds)) == [], name


def test_reference_post_layout_rows_at_tt_27(runs):
    """C-only extraction, AC bench at tt 27 C at the three bias points: slope, cut-off, both tuning
    ratios, pass band and supply judged by their spec rows (postlayout.verdicts, as the datasheet)."""
    b = B.AC.with_(conditions=(("tt", 27),), params={**B.AC.params, **PL.NO_PROBES})
    res = b.measure(b, B.run(b.jobs(dut=runs["pex"].path, tag="layout_test_")))
    bias = {n: (s, k) for n, s, k in B.CASES}
    data = {"corners": [("tt", 27)], "ac": {(c, t, *bias[lab]): x for (c, t, lab), x in res.items()}}
    vs = PL.verdicts(data)
    assert {v["id"] for v in vs} == set(PL.AC_ROWS)
    bad = [v["msg"] for v in vs if not v["ok"]]
    assert not bad, bad


def test_met3_spacing_fault_fails_drc(runs):
    # on the filter's own drawing (element and C1 units removed: DRC in seconds); the base is clean
    assert runs["sp_base"] == 0 and runs["sp_bad"] > 0, (runs["sp_base"], runs["sp_bad"])


def test_r2_mis_sized_fails_lvs(runs, sch):
    """The reference layout's extraction against the reference with R2 1.29x long (netgen + device
    comparison; the extraction is the reference LVS run's)."""
    bad = F.r2_sch(sch, WORK / "r2_sch" / "frac_lpf_lvs_flat.spice")
    c = flow.cell
    r = lvs.netgen_lvs(runs["lvs"]["layout_netlist"], bad, c.top, WORK / "r2_sch" / "lvs", tuple(c.devices),
                       exact=True, kit=c.kit)
    assert not r["pass"]
    assert any("res_xhigh_po_0p35" in p for p in r["devices"]), r["devices"]


def test_c1_plates_swapped_fails_lvs(runs, sch):
    """C1's top plate (capm, c0) is on A and its bottom plate (met3, c1) on OUT, the driven node: the
    reference with the plates swapped does not match the layout."""
    bad = F.c1_swapped_sch(sch, WORK / "c1_swap" / "frac_lpf_lvs_flat.spice")
    c = flow.cell
    r = lvs.netgen_lvs(runs["lvs"]["layout_netlist"], bad, c.top, WORK / "c1_swap" / "lvs", tuple(c.devices),
                       exact=True, kit=c.kit)
    assert not r["pass"] and not r["match_unique"]


@pytest.mark.skipif(not LONG, reason="long form only (CPELAB_LONG=1): a rebuild and a second full LVS run")
def test_r2_drawn_long_fails_lvs(runs):
    r = runs["r2_long"]
    assert not r["pass"]
    assert any("res_xhigh_po_0p35" in p for p in r["devices"]), r["devices"]


@pytest.mark.skipif(not LONG, reason="long form only (CPELAB_LONG=1): the open is a second full LVS run")
def test_open_x_track_fails_lvs(runs):
    assert not runs["open"]["pass"]


def test_connectivity_keeps_mim_plates_apart(tmp_path):
    """cpelab.signoff.connect: via3 on a MIM top plate (capm) joins capm to met4, not to the met3
    bottom plate under it; via3 off capm still joins met3 and met4 (a synthetic cell, no tools)."""
    import klayout.db as db
    from cpelab.signoff import connect

    def cell(via_on_cap: bool):
        ly = db.Layout()
        ly.dbu = 0.001
        top = ly.create_cell("mim")
        box = lambda lay, x0, y0, x1, y1: top.shapes(ly.layer(*lay)).insert(db.Box(x0, y0, x1, y1))
        box((70, 20), 0, 0, 12000, 10000)             # met3 bottom plate
        box((89, 44), 1000, 1000, 9000, 9000)         # capm top plate
        box((71, 20), 1500, 1500, 8500, 8500)         # met4 on the top plate
        if via_on_cap:
            box((70, 44), 4900, 4900, 5100, 5100)     # via3 on capm
        else:
            box((71, 20), 8000, 4000, 11500, 6000)    # met4 from the plate to beside it ...
            box((70, 44), 10650, 4900, 10850, 5100)   # ... and via3 onto met3 (off capm)
        for text, lay, x, y in (("TOPP", (71, 5), 5000, 7000), ("BOT", (70, 5), 11000, 500)):
            top.shapes(ly.layer(*lay)).insert(db.Text(text, db.Trans(x, y)))
        g = tmp_path / f"mim_{via_on_cap}.gds"
        ly.write(str(g))
        c = connect.analyse(g, "mim")
        return {lab: gid for lab, _, _, gid in c.labels}

    apart = cell(True)
    assert apart["TOPP"] is not None and apart["TOPP"] != apart["BOT"]
    joined = cell(False)
    assert joined["TOPP"] == joined["BOT"] is not None


def test_c1_top_plates_reached_by_straps(ref_gds):
    """Issue 13: met4 covers under MAX_COVER of C1's capm (narrow straps; blocks/filter/mim_coupling.py,
    whose test fails the check on a fully covered array)."""
    from blocks.filter.mim_coupling import MAX_COVER, met4_cover
    assert met4_cover(ref_gds, "frac_lpf") < MAX_COVER
