"""Release 3 proofs: the reference layout of cpe_element passes DRC (Magic full deck, KLayout kit deck),
LVS (Magic extraction + netgen, kit setup) and the structure check; each planted fault (a transformed
COPY of the GDS in a temp folder) fails the check that is meant to catch it."""
import re
from collections import Counter
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest


from blocks.element import placement as lay
from blocks.element.block import FAULTS
from blocks.element.block import FLOW as flow
from blocks.element.block import KIT_DEVICES
from cpelab.signoff import lvs
from cpelab.spice import BUILD
from blocks.element.sizing import element_sizing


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
    dp = lay.dummy_plan(s)
    dummy = sum(w * lay.DUMMY_L for _, _, w in dp["x"]) + sum(nf * lay.DUMMY_W * 20.0 for _, nf in dp["y"])
    assert abs(gates.area() / 1e6 - s.gate_area_um2() - dummy) < 1e-3 * s.gate_area_um2()
    assert flow.bbox_area_mm2(ref_gds) > s.gate_area_um2() / 1e6


def test_reference_drc_magic(ref_results):
    assert ref_results["magic"] == 0


def test_reference_drc_klayout(ref_results):
    assert ref_results["klayout"] == 0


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
    return {k: fn(ref_gds, d / k / "cpe_element.gds") for k, fn in FAULTS.items()}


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
    dp = lay.dummy_plan(s)
    from blocks.element import resarray
    assert sum(1 for ln in text.splitlines() if "nfet_g5v0d10v5" in ln) == \
        sum(c.nf for c in s.caps) + len(dp["x"]) + sum(n for _, n in dp["y"])
    assert sum(1 for ln in text.splitlines() if "res_xhigh_po_0p35" in ln) == \
        sum(r.units for r in s.res if r.model == "res_xhigh_po_0p35") + len(resarray.plan(s).dummies())
    assert sum(1 for ln in text.splitlines() if "res_xhigh_po_1p41" in ln) == \
        sum(r.units for r in s.res if r.model == "res_xhigh_po_1p41") + (1 if s.lim else 0)
    assert sum(1 for ln in text.splitlines() if ln.startswith("C")) > 10


def test_area_within_spec(ref_gds):
    from cpelab import spec
    area = flow.bbox_area_mm2(ref_gds)
    ok, msg = spec.load()["elem_area"].judge(area)
    assert ok, f"bounding box {area:.5f} mm^2: {msg}"


# ---------------------------------------------------------------------------------------------
# LVS checks exact device counts and sizes per model (cpelab.signoff.lvs.compare_devices), not only
# netgen's verdict.  Planted in COPIES of the reference layout's extracted netlist:
#   - one finger of the largest parallel gate capacitor (C1) deleted;
#   - every finger of one capacitor (C4) 0.15 um narrower;
#   - one resistor segment 1 um longer and another 1 um shorter (totals equal, sizes not).
# Each must fail the flow's LVS verdict with a message naming the model; what netgen alone said is
# written to build/element/layout/lvs_device_faults.txt for the record.
# ---------------------------------------------------------------------------------------------

NFET, RES = KIT_DEVICES[:2]


@pytest.fixture(scope="module")
def lvs_ref(ref_results, sch, tmp_path_factory):
    """The reference layout's extracted netlist and its LVS netlist (from ref_results above)."""
    return {"dir": tmp_path_factory.mktemp("lvs_devices"), "sch": sch,
            "lay": ref_results["lvs"]["layout_netlist"], "lvs": ref_results["lvs"]}


def _netgen(ref, name, text):
    d = ref["dir"] / name
    d.mkdir()
    lay = d / "cpe_element.spice"
    lay.write_text(text)
    return lvs.netgen_lvs(lay, ref["sch"], flow.TOP, d, KIT_DEVICES)


def _fets(text):
    return [ln for ln in text.splitlines() if ln.startswith("X") and NFET in ln]


def test_lvs_devices_reference_counts_and_sizes_equal(lvs_ref):
    ref = lvs_ref
    r = ref["lvs"]
    assert r["pass"] and r["netgen_pass"] and r["devices"] == []
    s = lvs.summarize(lvs.device_table(ref["lay"], flow.TOP, KIT_DEVICES))
    t = lvs.summarize(lvs.device_table(ref["sch"], flow.TOP, KIT_DEVICES))
    assert s[NFET.lower()]["count"] == t[NFET.lower()]["count"] > 100
    assert s[RES.lower()]["sizes"] == t[RES.lower()]["sizes"]


def test_lvs_devices_missing_finger_fails(lvs_ref):
    ref = lvs_ref
    text = ref["lay"].read_text()
    gate = Counter(ln.split()[2] for ln in _fets(text)).most_common(1)[0][0]      # C1's gate net
    victim = next(ln for ln in _fets(text) if ln.split()[2] == gate)
    r = _netgen(ref, "missing_finger", text.replace(victim + "\n", "", 1))
    _record("one C1 finger deleted", r)
    assert not r["pass"]
    assert any("devices (fingers x m)" in p and NFET in p for p in r["devices"]), r["devices"]
    assert any("total W x m" in p for p in r["devices"])


def test_lvs_devices_narrow_fingers_fail(lvs_ref):
    ref = lvs_ref
    text = ref["lay"].read_text()
    widths = Counter(re.search(r"\bw=([\d.]+)", ln).group(1) for ln in _fets(text))
    w = min(widths, key=float)                                              # C4's finger width
    new = f"{float(w) - 0.15:.2f}"
    planted = "\n".join(ln.replace(f" w={w} ", f" w={new} ") if ln.startswith("X") and NFET in ln else ln
                        for ln in text.splitlines()) + "\n"
    assert planted != text
    r = _netgen(ref, "narrow_fingers", planted)
    _record(f"every w={w} finger 0.15 um narrower", r)
    assert not r["pass"]
    assert any(f"W={float(new):g}" in p for p in r["devices"]), r["devices"]


def test_lvs_devices_resistor_segment_sizes_fail(lvs_ref):
    ref = lvs_ref
    text = ref["lay"].read_text()
    lines = [ln for ln in text.splitlines() if ln.startswith("X") and RES in ln]
    ls = Counter(re.search(r"\bl=([\d.]+)", ln).group(1) for ln in lines)
    l0 = next(v for v, n in ls.items() if n >= 2)                         # two segments of one resistor
    a, b = [ln for ln in lines if f" l={l0}" in ln][:2]
    planted = text.replace(a, a.replace(f"l={l0}", f"l={float(l0) + 1:.2f}"), 1)
    planted = planted.replace(b, b.replace(f"l={l0}", f"l={float(l0) - 1:.2f}"), 1)
    r = _netgen(ref, "resistor_segments", planted)
    _record("two resistor segments +1/-1 um (total L equal)", r)
    assert not r["pass"]
    assert any(RES in p and "L=" in p for p in r["devices"]), r["devices"]
    # the exact check is what catches this one: with exact=False (totals only) it passes the totals
    assert lvs.compare_devices(r["layout_netlist"], ref["sch"], flow.TOP, KIT_DEVICES, exact=False) == []


def _record(what, r):
    out = BUILD / "element/layout/lvs_device_faults.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("a") as f:
        f.write(f"{what}: netgen {'match' if r['netgen_pass'] else 'no match'} "
                f"(unique {r['match_unique']}, property errors {r['property_errors']}); "
                f"device check: {r['devices']}\n")


# ---------------------------------------------------------------------------------------------
# Dummies (issue 8): the schematic carries the layout's dummies, so LVS compares exact counts with
# them.  Planted in COPIES of the reference layout's extracted netlist: one row-end capacitor dummy
# deleted, one resistor-array dummy deleted, one capacitor dummy's gate tied to RET instead of PW
# (a dummy that would load a signal node).  Each must fail the flow's LVS verdict.
# ---------------------------------------------------------------------------------------------

def _dummy_lines(text):
    xs = [ln for ln in text.splitlines() if ln.startswith("X") and NFET in ln and re.search(r"\bl=1\b", ln)]
    rs = [ln for ln in text.splitlines() if ln.startswith("X") and RES in ln and ln.split()[1:3] == ["RET", "RET"]]
    return xs, rs


def test_lvs_dummies_in_both_netlists(lvs_ref):
    xs, rs = _dummy_lines(lvs_ref["lay"].read_text())
    dp = lay.dummy_plan(element_sizing())
    assert len(xs) == len(dp["x"]) > 0 and len(rs) > 0
    assert all(ln.split()[1:5] == ["PW"] * 4 for ln in xs), "capacitor dummies: every terminal on PW"
    sch_text = lvs_ref["sch"].read_text()
    assert re.search(r"^XMDX\d+ PW PW PW PW ", sch_text, re.M) and re.search(r"^XRD1 RET RET RET ", sch_text, re.M)


@pytest.mark.parametrize("what", ["cap_dummy_missing", "res_dummy_missing", "cap_dummy_gate_on_RET"])
def test_lvs_dummy_faults_fail(lvs_ref, what):
    text = lvs_ref["lay"].read_text()
    xs, rs = _dummy_lines(text)
    if what == "cap_dummy_missing":
        planted = text.replace(xs[0] + "\n", "", 1)
    elif what == "res_dummy_missing":
        planted = text.replace(rs[0] + "\n", "", 1)
    else:
        tok = xs[0].split()
        tok[2] = "RET"
        planted = text.replace(xs[0], " ".join(tok), 1)
    assert planted != text
    r = _netgen(lvs_ref, what, planted)
    _record(what, r)
    assert not r["pass"], what
