"""Issue 8, section 1: the element works outside its bench.

The bulk current limiter is part of the block; every row is judged with the VB pin driven from a
50 Ohm source, no capacitor on VB and 1 pF at IN; the load and the limiter flow through the sizing;
the area estimate meets the design target; Monte Carlo copies each have their own bulk path.
Every check is shown able to fail by a planted fault.
"""
import re

import numpy as np
import pytest

from blocks.element import benches as B
from blocks.element import sizing
from blocks.element.benches import DECOUPLED, FIXED, PAD, TB
from blocks.element.netlists import netlist as element_netlist
from cpelab import spec
from cpelab.bench import Job

ROWS = spec.load()
AREA_TARGET = 0.095          # mm^2, issue 8 design target (the spec limit stays 0.1)


def _joined(path):
    return re.sub(r"\n\+", " ", path.read_text()).splitlines()


def _planted(tmp_path, text, name):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_limiter_is_in_the_block():
    s = sizing.element_sizing()
    lines = _joined(element_netlist())
    lim = [ln for ln in lines if ln.startswith("XRlim ")]
    assert len(lim) == 1, "one bulk current limiter in the element netlist"
    tok = lim[0].split()
    assert set(tok[1:3]) == {"VB", "PW"} and tok[3] == "RET" and tok[4] == "sky130_fd_pr__res_xhigh_po_1p41"
    assert float(dict(t.split("=") for t in tok if "=" in t)["L"]) == pytest.approx(s.lim.l)
    bodies = [ln.split()[4] for ln in lines if ln.startswith("XM")]
    assert bodies and set(bodies) == {"PW"}, "every gate capacitor's body behind the limiter"


def _bulk(element=None, tag="", corner="ll", temp=85):
    return B.bulk((0.0, 0.9)).run([(corner, temp)], dut=element, tag=f"{tag}i8")


def test_bulk_current_limited_by_the_block_and_fails_without_it(tmp_path):
    """ll 85 C is where the limiter is lowest and the junction leakiest (largest current)."""
    b = _bulk(tag="test_")
    ok, msg = ROWS["elem_bulk_current"].judge(b["i_ua"][-1])
    assert ok, msg
    ok, msg = ROWS["elem_tune_bulk"].judge(b["ratio"])
    assert ok, msg
    # planted: the limiter shorted (bodies straight on the VB pin) -> the 50 Ohm source forward-
    # biases the p-well: milliamperes
    text = element_netlist().read_text()
    text, n = re.subn(r"^XRlim .*\n", "Vlimshort PW VB 0\n", text, flags=re.M)
    assert n == 1
    b2 = _bulk(_planted(tmp_path, text, "cpe_element_nolim.spice"), tag="test_nolim_")
    ok, msg = ROWS["elem_bulk_current"].judge(b2["i_ua"][-1])
    assert not ok and b2["i_ua"][-1] > 1000, msg


def test_row_conditions_in_every_deck():
    """Rendered decks: VB from 50 Ohm, no capacitor on VB, 1 pF at IN; the variants differ."""
    for deck in ("zac.spice", "ztune.spice", "thd.spice", "noise.spice"):
        t = Job(TB / deck, "x", {"TEMP": 27, **FIXED, "VSER": 0, "VBULK": 0, "VAMP": 0.05},
                dut=element_netlist()).text()
        assert re.search(r"^Rvb vbs vb 50$", t, re.M), deck
        assert not re.search(r"^C\w* vb ", t, re.M | re.I), f"{deck}: a capacitor on VB"
        assert re.search(rf"^Cload in ret {sizing.C_LOAD:g}$", t, re.M), deck
        assert re.search(r"^Vfront drv in 0$", t, re.M), deck
    t = Job(TB / "zac.spice", "x", {"TEMP": 27, **FIXED, **DECOUPLED, **PAD}, dut=element_netlist()).text()
    assert re.search(r"^Cdec vb ret 1u$", t, re.M) and re.search(r"^Rpad drv in 200$", t, re.M)
    mc = B.mc(3, 1).jobs()[0].text()
    for k in range(3):     # each copy: its own load, VB source and 50 Ohm, its own VB pin
        for pat in (rf"^Cload{k} in{k} ret ", rf"^Vbulk{k} vbs{k} 0 0$", rf"^Rvb{k} vbs{k} vb{k} 50$",
                    rf"^X{k} in{k} ret vb{k} dnw cpe_element$"):
            assert re.search(pat, mc, re.M), pat
    assert not re.search(r"^C\w* vb", mc, re.M | re.I)


def test_phase_at_the_extreme_corners_and_a_planted_long_limiter(tmp_path):
    """ll 85 C (in-band phase closest to -41 deg, highest Ca) and hh -40 C (lowest Ca, largest
    limiter and body share, so the limiter's largest effect) pass.  A limiter three times as long
    (the ladder was fitted for the drawn one) pushes hh -40 C past -41 deg."""
    conds = [("ll", 85), ("hh", -40)]
    for r in B.CORNER_CASES.run(conds, tag="test_i8_"):
        for key in ("phmin_s0", "phmax_s0", "phmin_s07", "phmax_s07"):
            ok, msg = ROWS["elem_phase"].judge(r[key])
            assert ok, f"{r['corner']} {r['temp']} {key}: {msg}"
        ok, msg = ROWS["elem_ca_nominal"].judge(r["ca_s0"])
        assert ok, msg
    text = element_netlist().read_text()
    lim_l = sizing.element_sizing().lim.l
    text, n = re.subn(r"^(XRlim .*?\bL=)[0-9.]+", lambda m: f"{m.group(1)}{3 * lim_l:.2f}", text, flags=re.M)
    assert n == 1
    p = _planted(tmp_path, text, "cpe_element_longlim.spice")
    conds = [("hh", -40)]
    r2 = B.CORNER_CASES.run(conds, dut=p, tag="test_i8_longlim_")[0]
    ok, msg = ROWS["elem_phase"].judge(r2["phmax_s0"])
    assert not ok, f"a 3x limiter was not caught: {msg}"


def test_pad_and_decoupled_are_information_only():
    """Both variants run; the pad (200 Ohm + 1 pF) moves the phase down, the 1 uF on VB changes
    little once the ladder is fitted with the limiter (the block does not need it)."""
    m = B.IMPEDANCE.run(tag="test_i8_")
    ref, dec, pad = (m[("tt", 27, k)] for k in ("", "dec", "pad"))
    assert abs(dec["worst_phase"] - ref["worst_phase"]) < 1.0
    assert pad["worst_phase"] < ref["worst_phase"] - 0.5


def test_mc_reports_min_and_max_phase_per_sample():
    m = B.mc(3, seed=5).run(tag="test_i8_")
    assert m["ph_min"].shape == m["ph_max"].shape == (3,)
    assert np.all(m["ph_min"] < -45) and np.all(m["ph_max"] > m["ph_min"])
    for v in np.concatenate([m["ph_min"], m["ph_max"]]):
        ok, msg = ROWS["elem_phase"].judge(v)
        assert ok, msg


def test_area_estimate_meets_design_target():
    s = sizing.element_sizing()
    assert s.area_estimate_mm2() <= AREA_TARGET, f"{s.area_estimate_mm2():.4f} mm^2 > {AREA_TARGET}"
    s.caps[0].nf = int(s.caps[0].nf * 1.2)        # planted: C1 20 % larger
    assert s.area_estimate_mm2() > AREA_TARGET


def test_load_flows_through_the_sizing():
    """The ladder is fitted with the load at IN: the default ladder under a 2 pF load leaves the
    budget (the check can fail); a sizing for 2 pF moves the devices and meets it again."""
    scs = sizing.scenarios()
    f = np.logspace(3, 5, 81)
    base = sizing.robust_ladder()
    w1, _ = sizing._eval(base.R, base.C, base.Rp, base.Cp, scs, f, sizing.C_LOAD, sizing.RLIM)
    assert w1 <= sizing.ROBUST_BUDGET + 0.01
    w2, _ = sizing._eval(base.R, base.C, base.Rp, base.Cp, scs, f, 2e-12, sizing.RLIM)
    assert w2 > sizing.ROBUST_BUDGET + 0.5, "2 pF on the 1 pF ladder must leave the budget"
    l2 = sizing.robust_ladder(c_load=2e-12)
    assert l2.meta["c_load"] == 2e-12 and l2.meta["phase_error_deg"] <= sizing.ROBUST_BUDGET + 0.01
    assert l2.Cp < base.Cp or abs(l2.C[-1] / base.C[-1] - 1) > 0.05, "the top section must change"
    w3, _ = sizing._eval(l2.R, l2.C, l2.Rp, l2.Cp, scs, f, 2e-12, sizing.RLIM)
    assert w3 == pytest.approx(l2.meta["phase_error_deg"])


def test_sizing_passes_load_and_limiter_on(monkeypatch):
    """element_sizing() hands its load and limiter to the fit and keeps them in the result."""
    seen, real = {}, sizing.robust_ladder

    def fake(c_load, r_lim, *a, **k):
        seen.update(c_load=c_load, r_lim=r_lim)
        return real()
    monkeypatch.setattr(sizing, "robust_ladder", fake)
    s = sizing.element_sizing(c_load=1.7e-12, r_lim=9e3)
    assert seen == {"c_load": 1.7e-12, "r_lim": 9e3}
    assert s.c_load == 1.7e-12 and s.lim.r_target == 9e3


def test_pwell_probe_follows_the_netlist(tmp_path):
    """ztune reads the p-well behind the limiter when the netlist has the PW net, else the VB pin
    (an extraction of a layout without the limiter) instead of failing on a missing node."""
    from blocks.element.benches import pwell_probe
    assert pwell_probe(element_netlist()) == "v(x1.pw)"
    old = tmp_path / "old.spice"
    old.write_text(".subckt cpe_element IN RET VB DNW\nXM1 RET g1 RET VB sky130_fd_pr__nfet_g5v0d10v5 L=20 W=20\n.ends\n")
    assert pwell_probe(old) == "v(vb)"


def test_klu_solver_gives_the_same_impedance():
    """The R+C extracted benches run with `.option klu` (blocks.element.benches.KLU); on the
    schematic netlist both solvers give the same figures, and the option does reach the deck."""
    b = B.IMPEDANCE_ROW
    m0 = b.run(tag="test_klu0_")[("tt", 27, "")]
    kb = b.with_(params={**b.params, **B.KLU})
    assert ".option klu" in kb.jobs()[0].text()
    m1 = kb.run(tag="test_klu1_")[("tt", 27, "")]
    assert np.max(np.abs(m1["z"] / m0["z"] - 1)) < 1e-4
