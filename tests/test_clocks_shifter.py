"""Level shifter short form (tt + two extremes), its planted undersized pull-downs, power-up."""
import pytest

from blocks.clocks import benches as b
from blocks.clocks.datasheet import FAULT_WN
from cpelab import spec

ROWS = spec.load()


@pytest.fixture(scope="module")
def short():
    return {"0.5": b.ls_many(b.SHORT, b.LOAD), "2": b.ls_many(b.SHORT, b.LOAD_HEAVY)}


def test_shifter_flips_everywhere_without_static_current(short):
    for r in short["0.5"] + short["2"]:
        assert r["flips"], f"shifter did not flip at {r['cond']}"
        ok, msg = ROWS["clk_ls_static"].judge(r["i_static_avdd_nA"] + r["i_static_dvdd_nA"])
        assert ok, msg
        assert r["out_low_V"] < 0.05 and r["out_high_V"] > 0.99 * float(r["cond"].split("AVDD ")[1].split()[0])


def test_edges_into_2pF(short):
    for r in short["2"]:
        ok, msg = ROWS["clk_edge"].judge(max(r["t_rise_ns"], r["t_fall_ns"]))
        assert ok, f"{r['cond']}: {msg}"


def test_undersized_pulldown_fails_at_the_slow_extreme():
    """Planted silicon failure: pull-downs 1 um instead of 4 um.  At tt it still flips (so a tt-only
    check would pass it); at ss -40 C, DVDD 1.62 V it does not, and the checks catch it."""
    tt, slow = b.ls_many((b.NOMINAL, b.SLOW), b.LOAD, wn=FAULT_WN)
    assert tt["flips"]
    assert not slow["flips"]
    ok, _ = ROWS["clk_ls_static"].judge(slow["i_static_avdd_nA"] + slow["i_static_dvdd_nA"])
    assert not ok                      # it fights its latch: tens of uA


@pytest.mark.parametrize("first", ["avdd", "dvdd"])
def test_powerup_either_supply_first(first):
    r = b.powerup_bench(b.NOMINAL, first)
    assert r["defined"], r
    # two shifters in chop_clk, plus the divider's leakage on DVDD
    ok, msg = ROWS["clk_ls_static"].judge((r["i_static_avdd_nA"] + r["i_static_dvdd_nA"]) / 2)
    assert ok, msg


def test_powerup_without_state_capacitors_fails():
    """Planted: the shifters without MCA/MCB.  With AVDD first (DVDD absent, both pull-downs off)
    the latches come up at random (here PH1 and PH2 high together): the check must fail."""
    r = b.powerup_bench(b.NOMINAL, "avdd", drop_caps=True)
    assert not r["defined"], r
