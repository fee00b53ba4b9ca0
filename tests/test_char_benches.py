"""Kit characterisation benches (real ngspice on the kit model) and the sizing that uses them."""
import numpy as np
import pytest

from blocks.element import analysis, sizing
from cpelab import spec


def test_cgg_bench_shape():
    v, c = sizing.cgg_curve()
    assert len(v) >= 15
    i0 = int(np.argmin(c))
    assert abs(v[i0]) <= 0.15, "Cgg minimum should sit near 0 V for the thick-oxide nfet"
    assert 1.1 < sizing.cgg_at(0.0) < 1.5          # fF/um^2 (kit notes: 1.29)
    k = sizing.cgg_at(0.7) / sizing.cgg_at(0.0)
    assert 1.8 < k < 2.3
    # the revised series-tuning limit rests on k^0.5; hold it against the row
    ok, msg = spec.load()["elem_tune_series"].judge(k ** 0.5)
    assert ok, msg


def test_rxhigh_bench():
    r_end, r_um = sizing.rxhigh_fit()
    assert 6.5e3 < r_um < 8.5e3              # combined library, 0.35 um body
    assert abs(r_end) < 2e3


def test_bulk_bias_bench_against_spec():
    b = sizing.bulk_bias_curve()
    rows = spec.load()
    ok, msg = rows["elem_bulk_current"].judge(b["i_ua"][-1])
    assert ok, msg
    assert np.all(np.diff(b["cgg"]) > 0), "Cgg must rise with forward bulk bias"
    ok, msg = rows["elem_tune_bulk"].judge((b["cgg"][-1] / b["cgg"][0]) ** 0.5)
    assert ok, msg


def test_sizing_follows_the_bench(monkeypatch):
    base = sizing.element_sizing()
    v, c = sizing.cgg_curve()
    monkeypatch.setattr(sizing, "cgg_curve", lambda: (v, 2 * c))
    doubled = sizing.element_sizing()
    assert doubled.gate_area_um2() == pytest.approx(base.gate_area_um2() / 2, rel=0.05)


def test_sized_ladder_holds_phase_at_both_tuning_ends():
    """Issue 8: the ladder is fitted with its load at IN and the bulk limiter, over the resistor
    corners, temperatures and both tuning ends; the quantised devices must keep that budget (judged
    without load and limiter it is not the element any more, so the model includes them)."""
    s = sizing.element_sizing()
    lad = sizing.sized_ladder(s)
    f = np.logspace(3, 5, 81)
    worst, cas = sizing._eval(lad.R, lad.C, lad.Rp, lad.Cp, sizing.scenarios(), f, s.c_load, s.lim.r_target)
    assert worst <= sizing.ROBUST_BUDGET + 0.3
    assert 8.5 < cas.min() * 1e9 and cas.max() * 1e9 < 11.8
    # the check can fail: the same devices without the load they were fitted for
    bare, _ = sizing._eval(lad.R, lad.C, lad.Rp, lad.Cp, sizing.scenarios(), f, 0.0, s.lim.r_target)
    assert bare > sizing.ROBUST_BUDGET + 0.5
    assert len(s.caps) == 5 and len(s.res) == 5 and s.lim is not None


def test_analysis_is_current(tmp_path):
    assert analysis.main(["--out", str(tmp_path)]) == 0
    committed = (analysis.OUT).read_text()
    assert (tmp_path / "analysis.md").read_text() == committed, \
        "blocks/element/analysis.md is stale: run `python -m blocks.element.analysis`"
