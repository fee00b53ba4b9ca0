"""Divider and clock path: frequency check (with the missing-stage fault), non-overlap, duty, and the
fast model's agreement with the transistor-level path (with a planted mistimed fast model)."""
import pytest

from blocks.clocks import benches as b
from blocks.clocks import datasheet
from cpelab import spec

ROWS = spec.load()


@pytest.fixture(scope="module")
def fast_runs():
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(lambda c: b.clock_bench(c, fast=True), b.SHORT))


def test_frequency_nonoverlap_duty_over_short_corners(fast_runs):
    for r in fast_runs:
        ok, msg = b.check_frequency(r)
        assert ok, f"{r['cond']}: {msg}"
        for rid, val in (("clk_f_chop", r["f_chop_Hz"] / 1e3), ("clk_nonoverlap", r["nonoverlap_min_ns"]),
                         ("clk_duty_error", abs(r["duty_error_pct"]))):
            ok, msg = ROWS[rid].judge(val)
            assert ok, f"{r['cond']}: {msg}"
        assert not r["overlap"]
        assert r["ph1_rises"] == 2 and r["ph2_rises"] == 1


def test_missing_stage_fails_frequency_check():
    # 70 master periods: the design gives one PH1 rise, the divide-by-64 netlist two
    r = b.clock_bench(b.NOMINAL, fast=True, stages=6, t_stop=1e-6 + 70 / b.MCLK_HZ)
    ok, msg = b.check_frequency(r)
    assert not ok, msg
    assert not ROWS["clk_f_chop"].judge(r["f_chop_Hz"] / 1e3)[0]     # 20 kHz


@pytest.fixture(scope="module")
def transistor_window():
    """chop_clk at transistor level, N = 3 divider (same RTL), 1.5 chop periods (both phases rise and
    fall, PH1 twice), tt 27 C.  The N = 7 period is compared in the long form."""
    t_stop = 1e-6 + (1.5 * 8 + 2) / b.MCLK_HZ
    return b.clock_bench(b.NOMINAL, stages=3, t_stop=t_stop), t_stop


def test_fast_model_agrees_with_transistor_level(transistor_window):
    tr, t_stop = transistor_window
    assert tr["ph1_rises"] == tr["ph1_rises_expected"] == 2 and tr["ph2_rises"] >= 1
    fa = b.clock_bench(b.NOMINAL, fast=True, stages=3, t_stop=t_stop)
    c = b.compare_runs(tr, fa)
    assert c["agree"], c


def test_mistimed_fast_model_is_caught(transistor_window):
    """Planted: a fast model with 2 ns clock-to-output instead of 0.19 ns must not pass."""
    tr, t_stop = transistor_window
    fa = b.clock_bench(b.NOMINAL, fast=True, stages=3, t_stop=t_stop, tcq=2e-9)
    assert not b.compare_runs(tr, fa)["agree"]


def test_datasheet_judge_can_fail():
    """The datasheet's judge fails a clock path whose non-overlap is too short."""
    r = {"cond": "x", "f_chop_Hz": 1e4, "nonoverlap_min_ns": 10.0, "duty_error_pct": 0.0,
         "ph1_rises": 2, "ph1_rises_expected": 2, "mclk_rising": 131}
    ls = {"cond": "x", "flips": True, "i_static_avdd_nA": 1.0, "i_static_dvdd_nA": 0.0, "t_rise_ns": 1.0,
          "t_fall_ns": 1.0}
    d = {"clock_fast": [r], "ls": [ls], "ls_heavy": [ls],
         "powerup": [{"i_static_avdd_nA": 0.0, "i_static_dvdd_nA": 0.0, "defined": True}]}
    res = {rid: ok for rid, ok, _ in datasheet.judge(d)}
    assert res["clk_nonoverlap"] is False and res["clk_f_chop"] is True
