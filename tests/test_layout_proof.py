"""Release 3 proofs: the reference layout of cpe_element passes DRC (Magic full deck, KLayout kit deck),
LVS (Magic extraction + netgen, kit setup) and the structure check; each planted fault (a transformed
COPY of the GDS in a temp folder) fails the check that is meant to catch it."""
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from cpelab import layout as lay
from cpelab import layout_faults as faults
from cpelab import layout_flow as flow
from cpelab.sizing import element_sizing
from tests.layout_pending import pending_limiter_layout


@pytest.fixture(scope="module")
def ref_gds():
    return flow.build_layout()


@pytest.fixture(scope="module")
def sch():
    return flow.schematic_netlist("sizing")


@pytest.fixture(scope="module")
def ref_results(ref_gds, sch):
    with ThreadPoolExecutor(3) as ex:
        m = ex.submit(flow.run_drc_magic, ref_gds)
        k = ex.submit(flow.run_drc_klayout, ref_gds)
        v = ex.submit(flow.run_lvs, ref_gds, sch)
        return {"magic": m.result(), "klayout": k.result(), "lvs": v.result()}


def test_layout_follows_sizing(ref_gds):
    s = element_sizing()
    ly = db.Layout()
    ly.read(str(ref_gds))
    top = ly.cell(lay.TOP)
    gates = (db.Region(top.begin_shapes_rec(ly.layer(*lay.L["poly"]))) &
             db.Region(top.begin_shapes_rec(ly.layer(*lay.L["diff"]))))
    assert abs(gates.area() / 1e6 - s.gate_area_um2()) < 1e-3 * s.gate_area_um2()
    assert flow.bbox_area_mm2(ref_gds) > s.gate_area_um2() / 1e6


def test_reference_drc_magic(ref_results):
    assert ref_results["magic"] == 0


def test_reference_drc_klayout(ref_results):
    assert ref_results["klayout"] == 0


@pending_limiter_layout
def test_reference_lvs(ref_results):
    r = ref_results["lvs"]
    assert r["match_unique"] and not r["property_errors"] and not r["pin_mismatch"] and not r["blackbox"], r["lines"]
    head = [ln for ln in r["layout_netlist"].read_text().splitlines() if ln.startswith(".subckt")][0]
    assert sorted(head.split()[2:]) == sorted(lay.PINS)


def test_reference_structure(ref_gds):
    assert flow.check_structure(ref_gds) == []


@pytest.fixture(scope="module")
def fault_gds(ref_gds, tmp_path_factory):
    d = tmp_path_factory.mktemp("layout_faults")
    return {k: fn(ref_gds, d / k / "cpe_element.gds") for k, fn in faults.FAULTS.items()}


@pytest.fixture(scope="module")
def fault_results(fault_gds, sch):
    with ThreadPoolExecutor(4) as ex:
        futs = {k: ex.submit(flow.run_lvs, fault_gds[k], sch, fault_gds[k].parent / "lvs")
                for k in ("no_dnwell", "missized", "open")}
        futs["drc_magic"] = ex.submit(flow.run_drc_magic, fault_gds["spacing"], fault_gds["spacing"].parent / "dm")
        futs["drc_klayout"] = ex.submit(flow.run_drc_klayout, fault_gds["spacing"], fault_gds["spacing"].parent / "dk")
        return {k: f.result() for k, f in futs.items()}


def test_fault_no_dnwell_fails_lvs_and_shorts_bulk(fault_results):
    r = fault_results["no_dnwell"]
    assert not r["pass"]
    # bulk merged with the substrate: the fets' body node is their source/drain node
    fets = [ln.split() for ln in r["layout_netlist"].read_text().splitlines()
            if "nfet_g5v0d10v5" in ln and ln.startswith("X")]
    assert fets and all(f[1] == f[4] for f in fets)


def test_fault_no_dnwell_fails_structure(fault_gds):
    probs = flow.check_structure(fault_gds["no_dnwell"])
    assert any("deep n-well" in p for p in probs)


def test_fault_spacing_fails_drc(fault_results, fault_gds):
    assert fault_results["drc_magic"] > 0
    assert fault_results["drc_klayout"] > 0
    d = fault_gds["spacing"].parent
    assert "met2.2" in (d / "dm" / "drc_why.txt").read_text()
    assert "m2.2" in (d / "dk" / "klayout_drc_summary.txt").read_text()


def test_fault_guard_ring_cut_fails_structure(fault_gds):
    probs = flow.check_structure(fault_gds["guard_cut"])
    assert any("guard ring" in p for p in probs)


@pending_limiter_layout
def test_fault_missized_device_property_error(fault_results):
    r = fault_results["missized"]
    assert r["property_errors"] and not r["pass"]


def test_fault_open_net_fails_lvs(fault_results):
    r = fault_results["open"]
    assert not r["match_unique"] and not r["pass"]


def test_pex_c_subckt(ref_gds):
    p = flow.run_pex(ref_gds, "c")
    text = p.read_text()
    head = [ln for ln in text.splitlines() if ln.lower().startswith(".subckt")][0]
    assert head.split()[1:] == [lay.TOP, *lay.PINS]
    s = element_sizing()
    assert sum(1 for ln in text.splitlines() if "nfet_g5v0d10v5" in ln) == sum(c.nf for c in s.caps)
    assert sum(1 for ln in text.splitlines() if "res_xhigh_po_0p35" in ln) == sum(r.nseg for r in s.res)
    assert sum(1 for ln in text.splitlines() if ln.startswith("C")) > 10


def test_area_within_spec(ref_gds):
    from cpelab import spec
    area = flow.bbox_area_mm2(ref_gds)
    ok, msg = spec.load()["elem_area"].judge(area)
    assert ok, f"bounding box {area:.5f} mm^2: {msg}"
