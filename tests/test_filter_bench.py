"""Filter benches (blocks/filter/benches.py): the rows pass on the reference at tt 27 C and the
planted faults fail them; the trimmed models equal the library; mismatch is reproducible; the short
datasheet runs and passes.  Judged against spec/spec.yaml (flt_* rows)."""
import numpy as np
import pytest

from blocks.filter import benches as B
from blocks.filter import datasheet as DS
from blocks.filter.design import sk_design
from cpelab import spec
from cpelab.spice import SimulationError

ROWS = spec.load()


@pytest.fixture(scope="module")
def runs():
    jobs = {"ref": B.ac_job(), "ser": B.ac_job(vser=0.7), "blk": B.ac_job(vbulk=0.9),
            "cap": B.ac_job(fault="cap"), "ra": B.ac_job(fault="ra"),
            "full": B.ac_job(full_lib=True), "trim": B.ac_job(tag="norct_")}
    # the library comparison runs without the trimmed file's res_xhigh_po temperature correction
    # (cpelab.models rtc; the full library has none), as tests/test_element_models.py does
    jobs["trim"].rtc = False
    wds = B.run(list(jobs.values()))
    return {k: B.measure_ac(w) for k, w in zip(jobs, wds)}


def ok(rid, v):
    return ROWS[rid].judge(v)[0]


def test_reference_meets_the_rows_at_tt_27(runs):
    m = runs["ref"]
    assert ok("flt_slope", m["slope"]), ROWS["flt_slope"].judge(m["slope"])[1]
    assert ok("flt_cutoff", m["fc_rel"] / 1e3)
    assert ok("flt_passband_gain", m["gain_db"])
    assert ok("flt_supply", m["idd_uA"])
    assert ok("flt_tune_series", m["fc_rel"] / runs["ser"]["fc_rel"])
    assert ok("flt_tune_bulk", m["fc_rel"] / runs["blk"]["fc_rel"])
    # measured against the closed form of the design (element as Rp || CPE; buffer gain 0.99, Rout 800 Ohm)
    d = sk_design()
    assert abs(m["fc_rel"] / d.fc - 1) < 0.20      # measured 2.705 vs 2.3 kHz on elem11 (README: offset not isolated)
    assert abs(m["slope"] - d.slope(*B.SLOPE_BAND, g=0.99, ro=800.0, cl=1e-12)) < 1.0


def test_integer_capacitor_in_place_of_the_element_fails_the_slope_row(runs):
    m = runs["cap"]
    # an integer-order (second-order) Sallen-Key: -40 dB/dec asymptote; -45.0 measured over 10-100 kHz (elem11)
    # (the buffer floor in antiphase steepens it)
    assert m["slope"] < -36
    assert not ok("flt_slope", m["slope"])


def test_mis_sized_resistor_fails_the_cutoff_row(runs):
    m = runs["ra"]                               # R1 and R2 each sized for R1 + R2 (x2)
    assert not ok("flt_cutoff", m["fc_rel"] / 1e3)
    assert m["fc_rel"] < runs["ref"]["fc_rel"]


def test_trimmed_models_equal_the_full_library(runs):
    a, b = runs["trim"], runs["full"]
    assert np.allclose(a["f"], b["f"])
    assert np.max(np.abs(a["h"] - b["h"]) / np.abs(b["h"])) < 1e-6
    assert abs(a["idd_uA"] - b["idd_uA"]) < 1e-6


def test_mismatch_is_reproducible_and_seeded():
    jobs = B.mc(3, seed=11).jobs() + B.mc(3, seed=11).jobs(tag="again_") + B.mc(3, seed=12).jobs()
    w = B.run(jobs)
    r = [np.array([m["fc"] for m in B.measure_mc(x, 3)]) for x in w]
    assert np.array_equal(r[0], r[1])
    assert not np.allclose(r[0], r[2])
    assert np.std(r[0]) > 0              # the copies differ: mismatch is on


def test_thd_and_noise_benches_measure_something():
    w = B.run(B.thd((0.05,)).jobs() + B.NOISE.jobs())
    t = B.measure_thd(w[0], 1e3)
    assert 35 < t["fund_mV"] < 50 and 0 < t["thd_pct"] < 1
    on, off = B.measure_noise(w[1]), B.measure_noise(w[2])
    assert on["out_total_uV"] > off["out_total_uV"] > 0     # resistor body noise switched on adds


def test_missing_deck_and_bad_placeholder_are_clear_errors(tmp_path):
    with pytest.raises(SimulationError, match="deck not found"):
        B.AC.with_(deck=tmp_path / "nosuch.spice").jobs()[0].text()
    j = B.ac_job()
    j.params["VSER"] = "$UNFILLED"
    with pytest.raises(SimulationError, match="placeholders not filled"):
        j.text()


def test_short_datasheet_passes_and_its_judge_can_fail(tmp_path):
    data = DS.collect(long=False, mc_n=30)
    good, vs, msgs = DS.judge(data)
    assert good, msgs
    # planted: the tt 27 C condition replaced by the integer-capacitor filter's measurement
    bad = dict(data, ac=dict(data["ac"]))
    bad["ac"][("tt", 27, 0.0, 0.0)] = B.ac(fault="cap", tag="ds_")
    ok_bad, vs_bad, msgs = DS.judge(bad)
    assert not ok_bad
    assert "flt_slope" in {v["id"] for v in vs_bad if v["ok"] is False}
    # planted: the same condition replaced by the mis-sized-resistor filter
    bad["ac"][("tt", 27, 0.0, 0.0)] = B.ac(fault="ra", tag="ds_")
    ok_bad, vs_bad, msgs = DS.judge(bad)
    assert not ok_bad
    assert "flt_cutoff" in {v["id"] for v in vs_bad if v["ok"] is False}


def test_element_phase_over_the_fitted_decade_row_can_fail(tmp_path):
    """flt_elem_phase_hf: the element's own bench at tt 27 C passes; a planted 'element' that is an
    integer-order capacitor (kit MIM, same pins) fails it with about -90 deg."""
    b = B.elem_hf(conditions=(("tt", 27),))
    good = b.measure(b, B.run(b.jobs()))
    assert all(ok("flt_elem_phase_hf", x["ph_min"]) and ok("flt_elem_phase_hf", x["ph_max"]) for x in good)
    cap = tmp_path / "cap_element.spice"
    cap.write_text(".subckt cpe_element IN RET VB DNW\n"
                   "XC IN RET sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1\n"
                   "XR VB RET RET sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1\n.ends\n")
    bad = b.measure(b, B.run(b.jobs(dut=cap, tag="capfault_")))
    assert all(x["ph_max"] < -80 for x in bad)
    assert not ok("flt_elem_phase_hf", bad[0]["ph_max"])
