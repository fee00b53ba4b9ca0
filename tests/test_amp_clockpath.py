"""The clock path in the amplifier's benches (issues 10/11): the divider replay that the amplifier's
benches use is the XSPICE fast divider's own waveform (chop_clk level, edges to 10 ps; a planted
50 ps shift of the fast model fails), and the bench text wires the replayed chop_clk."""
import pytest

from blocks.amplifier import benches as b
from blocks.clocks import benches as cb

T_STOP = 1e-6 + 70 / cb.MCLK_HZ          # reset, PH1 high, PH1 low, PH2 high: every kind of edge


@pytest.fixture(scope="module")
def inline_fast():
    return cb.clock_bench(cb.NOMINAL, fast=True, t_stop=T_STOP, tag="_cp")


def test_replay_is_the_fast_divider(inline_fast):
    r = cb.clock_bench(cb.NOMINAL, replay=True, t_stop=T_STOP, tag="_cp")
    cmp = cb.compare_runs(inline_fast, r, tol_ns=0.01)
    assert cmp["agree"], cmp
    assert r["ph1_rises"] == 1 and r["ph2_rises"] == 1 and not r["overlap"]


def test_replay_comparison_catches_a_shifted_divider(inline_fast):
    r = cb.clock_bench(cb.NOMINAL, replay=True, t_stop=T_STOP, tcq=cb.fastmodel.TCQ + 50e-12, tag="_cp_shift")
    cmp = cb.compare_runs(inline_fast, r, tol_ns=0.01)
    assert not cmp["agree"], cmp


def test_amplifier_bench_uses_the_replayed_clock_block():
    j = b.Job(tag="t_cp", run=b.tran(1.2e-3, "g.dat", b.VEC), clk_src="block")
    t = j.text()
    assert "XCLK MCLK RSTB PH1 PH1B PH2 PH2B DVDD AVSS AVDD AVSS chop_clk" in t
    assert "chop_div_replay_" in t and "VCLK MCLK 0 0" in t
    inline = b.Job(tag="t_cp", run=b.tran(1.2e-3, "g.dat", b.VEC), clk_src="block-xspice").text()
    assert "chop_div_fast_" in inline and "VCLK MCLK 0 PULSE" in inline
