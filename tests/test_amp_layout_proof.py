"""Issue 12 (first part) proofs: the amplifier's layout (blocks/amplifier/placement.py) passes Magic
drc(full) and the kit's KLayout deck, LVS (Magic extraction + netgen + device totals, dummies set
aside exactly), the guard-ring structure rules and C-only PEX; its post-layout gain, short
offset Monte Carlo and supply current meet the rows; and each planted fault (a COPY of the GDS)
fails the check meant to catch it:
  mis-sized gain resistor -> LVS (and the post-layout gain row), open in the INP route -> LVS,
  met2 spacing cut -> DRC, p-tap guard ring cut -> structure.
Post-layout rows (issue 12, Release 4c), every chopped run with the clock block driving the switches
(as the amplifier's datasheet): gain, offset and CMRR (Monte Carlo seeds 1-4), PSRR (seed 1), noise
(static .noise method, pre and post), supply.  Planted circuit faults in a COPY of the extracted
netlist (blocks.amplifier.postlayout.FAULTS, kit devices only), each failing its new row: op-amp A's
Miller MIM drawn twice -> amp_cmrr_post, a 9.8 pF MIM from AVDD onto FBP -> amp_psrr_post, INP through
8 resistor units -> amp_noise_post; and the verdicts fail on an out-of-limit or stuck measured value.
CI form.  CPELAB_LONG=1 adds the KLayout run on the spacing fault (Magic alone catches it in CI)."""
import copy
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from blocks.amplifier import design, postlayout
from blocks.amplifier import placement as layout
from blocks.amplifier import signoff as so
from cpelab import spec
from cpelab.signoff import lvs

FLOW = so.FLOW
LONG = os.environ.get("CPELAB_LONG") == "1"


@pytest.fixture(scope="module")
def ref_gds():
    return FLOW.build_layout()


@pytest.fixture(scope="module")
def sch():
    return FLOW.schematic_netlist("sizing")


@pytest.fixture(scope="module")
def ref_results(ref_gds, sch):
    with ThreadPoolExecutor(3) as ex:
        m = ex.submit(FLOW.run_drc_magic, ref_gds)
        k = ex.submit(FLOW.run_drc_klayout, ref_gds)
        v = ex.submit(FLOW.run_lvs, ref_gds, sch)
        return {"magic": m.result(), "klayout": k.result(), "lvs": v.result()}


def test_layout_follows_design(ref_gds):
    """Gate area in the GDS = the schematic's FET area + the dummies'; every unit placed once."""
    ly = db.Layout()
    ly.read(str(ref_gds))
    top = ly.cell(layout.TOP)
    gates = (db.Region(top.begin_shapes_rec(ly.layer(*layout.LAY["poly"]))) &
             db.Region(top.begin_shapes_rec(ly.layer(*layout.LAY["diff"])))).merged()
    want = sum(d.params["W"] * d.params["mult"] * d.params["L"] for d in design.devices()
               if d.kind in ("nfet", "pfet"))
    want += sum(float(u.params["w"]) * u.params["nf"] * float(u.params["l"])
                for u in layout.units().values() if not u.dev and u.kind == "pfet")
    assert abs(gates.area() / 1e6 - want) < 1e-3 * want, (gates.area() / 1e6, want)
    placed = sorted(ly.cell(i.cell_index).name for i in top.each_inst())
    assert placed == sorted(u.cell for u in layout.units().values())


def test_units_follow_a_size_change():
    s = design.Sizes(w_nc=100.0, l_unit=9.0)
    u = layout.units(s)
    assert float(u["A_M5"].params["w"]) * u["A_M5"].params["nf"] == pytest.approx(100.0)
    assert u["R2P_3"].params["l"] == "9.00"


def test_reference_drc_magic(ref_results):
    assert ref_results["magic"] == 0


def test_reference_drc_klayout(ref_results):
    assert ref_results["klayout"] == 0


def test_reference_lvs(ref_results):
    r = ref_results["lvs"]
    assert r["match_unique"] and not r["property_errors"] and not r["pin_mismatch"], r["lines"]
    assert r["pass"] and r["devices"] == []
    assert r["dummies"] == layout.dummies()
    head = " ".join(ln[1:] if ln.startswith("+") else ln
                    for ln in r["layout_netlist"].read_text().splitlines()
                    if ln.lower().startswith((".subckt", "+")))
    assert set(design.PINS) <= set(head.split())


def test_reference_structure(ref_gds):
    assert FLOW.check_structure(ref_gds) == []


def test_dummy_filter_keeps_a_shorted_device(ref_results, tmp_path):
    """A real device with every terminal on AVSS is not a dummy the layout drew: LVS must fail."""
    text = ref_results["lvs"]["layout_netlist"].read_text()
    planted = text.replace(".ends", "X999 AVSS AVSS AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n.ends", 1)
    p = tmp_path / "chopper_ia.spice"
    p.write_text(planted)
    with pytest.raises(so.FLOW.FlowError, match="removed dummies"):
        so.strip_dummies(p, layout.TOP, layout.dummies())


def test_pex_c_subckt(ref_gds):
    p = FLOW.run_pex(ref_gds, "c")
    text = p.read_text()
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.lower().startswith(".subckt"))
    head = lines[i].split()[2:]
    while lines[i + 1].startswith("+"):
        i += 1
        head += lines[i][1:].split()
    assert head == list(design.PINS)
    assert sum(1 for ln in lines if ln.startswith("C")) > 100


# ----------------------------------------------------------------------------- planted faults
@pytest.fixture(scope="module")
def fault_gds(ref_gds, tmp_path_factory):
    d = tmp_path_factory.mktemp("amp_layout_faults")
    return {k: fn(ref_gds, d / k / f"{layout.TOP}.gds") for k, fn in so.FAULTS.items()}


@pytest.fixture(scope="module")
def fault_results(fault_gds, sch):
    with ThreadPoolExecutor(3) as ex:
        futs = {k: ex.submit(FLOW.run_lvs, fault_gds[k], sch, fault_gds[k].parent / "lvs")
                for k in ("missized_rg", "open_input")}
        futs["drc_magic"] = ex.submit(FLOW.run_drc_magic, fault_gds["spacing"], fault_gds["spacing"].parent / "dm")
        return {k: f.result() for k, f in futs.items()}


def test_fault_missized_gain_resistor_fails_lvs(fault_results):
    r = fault_results["missized_rg"]
    assert not r["pass"]
    assert r["property_errors"]
    assert any("res_xhigh_po_0p35" in p and "total L" in p for p in r["devices"]), r["devices"]


def test_fault_missized_gain_resistor_fails_gain(fault_gds):
    """Voltage-source clocks here (14 s against ~50 s with the clock block under 2 cores): a gain-resistor
    ratio does not depend on the clocks; the gain check with the clock block is proven by the amplifier's
    inverted-demodulator fault (tests/test_amp_faults.py)."""
    amp, _ = postlayout.extracted("c", fault_gds["missized_rg"])
    saved = postlayout.ch.b.TB
    postlayout.ch.b.TB = postlayout.pex_tb()
    try:
        g = postlayout.ch.gain([("tt", 27.0, 3.3)], amp=amp, tag="fault_missized_rg")[0]["gain"]
    finally:
        postlayout.ch.b.TB = saved
    ok, msg = spec.load()["amp_gain_post"].judge(g)
    assert not ok, msg
    assert 95.0 < g < 98.0          # hand estimate: Rg +3.8 % -> gain ~96.3


def test_fault_open_input_fails_lvs(fault_results):
    r = fault_results["open_input"]
    assert not r["match_unique"] and not r["pass"]


def test_fault_spacing_fails_drc(fault_results, fault_gds):
    assert fault_results["drc_magic"] > 0
    assert "met2.2" in (fault_gds["spacing"].parent / "dm" / "drc_why.txt").read_text()


@pytest.mark.skipif(not LONG, reason="long form only (CPELAB_LONG=1): Magic already catches it in CI")
def test_fault_spacing_fails_drc_klayout(fault_gds):
    d = fault_gds["spacing"].parent / "dk"
    assert FLOW.run_drc_klayout(fault_gds["spacing"], d) > 0
    assert "m2.2" in (d / "klayout_drc_summary.txt").read_text()


def test_fault_guard_ring_cut_fails_structure(fault_gds):
    probs = FLOW.check_structure(fault_gds["guard_cut"])
    assert any("p-tap guard ring" in p for p in probs), probs
    assert FLOW.check_structure(fault_gds["spacing"]) == []        # the check is about the ring


# ----------------------------------------------------------------------------- post-layout rows
NEW_ROWS = ("amp_cmrr_post", "amp_psrr_post", "amp_noise_post")


@pytest.fixture(scope="module")
def post(ref_gds, ref_results):
    return postlayout.collect(postlayout.SHORT, "c", ref_gds, log=lambda *a: None)


def test_postlayout_rows(post):
    v = postlayout.verdicts(post)
    bad = [x["msg"] for x in v if x["ok"] is False]
    assert not bad, bad
    assert {x["id"] for x in v} == {"amp_gain_post", "amp_offset_post", "amp_supply_post", "amp_area", *NEW_ROWS}
    assert all(x["ok"] for x in v)


def test_postlayout_runs_with_the_clock_block(post):
    """Issue 12: the post-layout figures come from the clock path, not from voltage-source clocks."""
    assert post["clocks"] == "block"
    wd = postlayout.ch.b.WORK / post["gain_post"][0]["tag"]
    deck = (wd / "chopped.spice").read_text()
    assert "chop_clk" in deck and "XCLK " in deck and "VP1 PH1 0 PULSE" not in deck
    # the shifters draw from the amplifier's AVDD: a little more than the amplifier alone (~110 uA)
    assert 100.0 < post["gain_post"][0]["idd_uA"] < 130.0


def test_postlayout_report_has_pre_and_post_noise(post):
    """The noise row is compared with the schematic by the same static method, side by side."""
    pre, po = post["noise_pre"]["total_nV"], post["noise_post"]["total_nV"]
    assert 20.0 < pre < 60.0 and 20.0 < po < 60.0
    text = "\n".join(postlayout.side_by_side(post))
    line = next(ln for ln in text.splitlines() if ln.startswith("| noise 100 Hz-1 kHz"))
    assert f"| {pre:.1f} | {po:.1f} |" in line
    assert "PSRR AVDD 1 kHz worst" in text and "CMRR 1 kHz worst" in text


def test_verdicts_fail_on_out_of_limit_values(post):
    """The machinery: each new row fails on a measured value beyond its limit, and on a stuck run."""
    def judged(res):
        return {x["id"]: x["ok"] for x in postlayout.verdicts(res)}
    for key, field, val, rid in (("mc_post", "cmrr_dB", 79.0, "amp_cmrr_post"),
                                 ("psrr_post", "psrr_avdd_dB", 79.0, "amp_psrr_post")):
        r = copy.deepcopy(post)
        r[key][0][field] = val
        assert judged(r)[rid] is False, rid
    r = copy.deepcopy(post)
    r["noise_post"]["total_nV"] = 61.0
    assert judged(r)["amp_noise_post"] is False
    r = copy.deepcopy(post)
    r["mc_post"][0]["stuck"] = True          # a stuck run has no CMRR figure: the row fails
    assert judged(r)["amp_cmrr_post"] is False


@pytest.fixture(scope="module")
def planted(post, tmp_path_factory):
    """The three circuit faults on copies of the reference's extracted netlist, each through the bench
    of the row it must fail, as postlayout.collect runs it in CI (decks for an extracted netlist, the
    clock block driving the switches, stand-in resistor model), side by side (postlayout.run_parallel)."""
    from functools import partial
    d = tmp_path_factory.mktemp("amp_post_faults")
    nl = {k: postlayout.plant(post["netlist"], k, d / k / "chopper_ia_fault.spice") for k in postlayout.FAULTS}
    ch = postlayout.ch
    b = ch.b
    saved = b.TB, b.TIMEOUT_SCALE, b.LINEAR_R
    b.TB, b.TIMEOUT_SCALE, b.LINEAR_R = postlayout.pex_tb(), postlayout.TIMEOUT_SCALE["c"], True
    try:
        with b.clock_source(postlayout.SHORT["clocks"]):
            cm, ps, nz = postlayout.run_parallel([
                partial(ch.mc, [1], amp=nl["miller_a"], tag="fault_post_miller_a"),
                partial(ch.psrr, [1], amp=nl["supply_fb"], tag="fault_post_supply_fb"),
                partial(ch.noise_static, amp=nl["input_string"], tag="fault_post_input_string")])
    finally:
        b.TB, b.TIMEOUT_SCALE, b.LINEAR_R = saved
    return {"mc": cm, "psrr": ps, "noise": postlayout.noise_figure(nz)}


def _verdict(res, rid):
    return next(x for x in postlayout.verdicts(res) if x["id"] == rid)


def test_fault_miller_fails_cmrr_post(post, planted):
    v = _verdict(dict(post, mc_post=planted["mc"]), "amp_cmrr_post")
    assert v["ok"] is False, v["msg"]
    # hand estimate: follower errors 1/A differ by ~5e-4 at 1 kHz -> Acm ~ 0.05 -> CMRR ~ 66 dB
    assert 55.0 < planted["mc"][0]["cmrr_dB"] < 78.0, planted["mc"]


def test_fault_supply_coupling_fails_psrr_post(post, planted):
    v = _verdict(dict(post, psrr_post=planted["psrr"]), "amp_psrr_post")
    assert v["ok"] is False, v["msg"]
    # hand estimate: 2 pi 1 kHz 9.8 pF 10 mV x R2 687 kOhm / 100 = 4.2 uV input-referred -> ~67 dB
    assert 55.0 < planted["psrr"][0]["psrr_avdd_dB"] < 78.0, planted["psrr"]


def test_fault_input_string_fails_noise_post(post, planted):
    v = _verdict(dict(post, noise_post=planted["noise"]), "amp_noise_post")
    assert v["ok"] is False, v["msg"]
    # hand estimate: sqrt(4kT 500 kOhm) = 91 nV/rtHz on top of the ~31 nV/rtHz of the block
    assert 80.0 < planted["noise"]["total_nV"] < 110.0, planted["noise"]
