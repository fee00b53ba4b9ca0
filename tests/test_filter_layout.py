"""frac_lpf layout (blocks/filter/placement.py, the element's own layout as a subcell): DRC (Magic
drc(full), KLayout kit deck), LVS (flat reference, exact device counts) and the C-only post-layout AC
rows pass on the reference; each planted fault (blocks/filter/faults.py, a COPY of the GDS) fails the
check meant to catch it.  The three-corner post-layout table is in the datasheet (make filter).
The KLayout deck on the reference and the met3-spacing DRC proof run with CPELAB_LONG=1 only (CI
share); `make filter-signoff` always runs both decks."""
import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from blocks.filter import benches as B
from blocks.filter import faults as F
from blocks.filter import postlayout as PL
from blocks.filter.block import FLOW as flow
from cpelab import spec
from cpelab.spice import BUILD

from blocks.filter.block import LAYOUT_DRAWN, LAYOUT_MISSING

# Phase C: the layout is of the phase-B cascade, not of the signed-off SK section: these tests are off
# (skipped with the reason, never passing on another circuit's layout) until placement.py draws it.
pytestmark = pytest.mark.skipif(not LAYOUT_DRAWN, reason=LAYOUT_MISSING)

ROWS = spec.load()
WORK = BUILD / "filter/layout_tests"
LONG = os.environ.get("CPELAB_LONG") == "1"


@pytest.fixture(scope="module")
def ref_gds():
    return flow.build_into(WORK / "ref" / "frac_lpf.gds")


@pytest.fixture(scope="module")
def sch():
    return flow.schematic_netlist("sizing")


@pytest.fixture(scope="module")
def ref(ref_gds, sch):
    with ThreadPoolExecutor(3) as ex:
        m = ex.submit(flow.run_drc_magic, ref_gds, WORK / "ref" / "drc_magic")
        k = ex.submit(flow.run_drc_klayout, ref_gds, WORK / "ref" / "drc_klayout") if LONG else None
        v = ex.submit(flow.run_lvs, ref_gds, sch, WORK / "ref" / "lvs")
        return {"magic": m.result(), "klayout": k.result() if k else None, "lvs": v.result()}


def post_tt(gds, tag):
    """C-only extraction and the AC bench at tt 27 C (source DC 0 V) on it."""
    ex = flow.extract_for_bench(gds, "c", WORK / tag / "pex_c")
    b = B.AC.with_(conditions=(("tt", 27),), points=(B.AC.points[0],), params={**B.AC.params, **PL.NO_PROBES})
    return b.measure(b, B.run(b.jobs(dut=ex.path, tag=f"{tag}_")))[("tt", 27, "s0")]


def test_reference_drc_magic_is_clean(ref):
    assert ref["magic"] == 0, ref


@pytest.mark.skipif(not LONG, reason="long form only (CPELAB_LONG=1); make filter-signoff runs it")
def test_reference_drc_klayout_is_clean(ref):
    assert ref["klayout"] == 0, ref


def test_reference_lvs_matches_with_exact_device_counts(ref):
    r = ref["lvs"]
    assert r["pass"] and r["match_unique"] and not r["devices"], (r["lines"], r["devices"])


def test_reference_post_layout_rows_at_tt_27(ref_gds):
    m = post_tt(ref_gds, "ref")
    for rid, v in (("flt_slope", m["slope"]), ("flt_cutoff", m["fc"] / 1e3), ("flt_passband_gain", m["gain_db"]),
                   ("flt_supply", m["idd_uA"])):
        assert ROWS[rid].judge(v)[0], ROWS[rid].judge(v)[1]


@pytest.mark.skipif(not LONG, reason="long form only (CPELAB_LONG=1): the same Magic DRC step is proven able "
                                       "to fail in tests/test_layout_proof.py; this is the filter's own proof")
def test_met3_spacing_fault_fails_drc(ref_gds):
    # on the filter's own drawing (element instance removed: its stacks then land on nothing, a few
    # errors of their own); the element's DRC proofs are tests/test_layout_proof.py
    base = F.no_elem(ref_gds, WORK / "spacing" / "base.gds")
    bad = F.spacing(base, WORK / "spacing" / "frac_lpf.gds")
    with ThreadPoolExecutor(2) as ex:
        n0 = ex.submit(flow.run_drc_magic, base, WORK / "spacing" / "drc_base")
        n1 = ex.submit(flow.run_drc_magic, bad, WORK / "spacing" / "drc_bad")
        n0, n1 = n0.result(), n1.result()
    assert n1 > n0, (n0, n1)


def test_open_x_track_fails_lvs(ref_gds, sch):
    bad = F.open_x(ref_gds, WORK / "open" / "frac_lpf.gds")
    assert not flow.run_lvs(bad, sch, WORK / "open" / "lvs")["pass"]


def test_in_to_out_coupling_passes_lvs_and_fails_the_post_layout_slope(ref_gds, sch):
    bad = F.coupling(ref_gds, WORK / "coupling" / "frac_lpf.gds")
    assert flow.run_lvs(bad, sch, WORK / "coupling" / "lvs")["pass"]
    m = post_tt(bad, "coupling")
    assert not ROWS["flt_slope"].judge(m["slope"])[0], m["slope"]
