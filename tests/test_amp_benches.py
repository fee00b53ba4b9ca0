"""The amplifier's short-form datasheet (the CI form of benches 1-7): every amplifier limit row
passes on the reference block, every info row is printed, and the figures are sane.

One module-scoped run of blocks.amplifier.datasheet.collect() (gain at tt 27 C 3.3 V, ss -40 C
3.0 V, ff 85 C 3.6 V and Monte Carlo seeds 1-3 with the clock block driving the switches; PSRR and
element-source seeds 1-3, start-up and noise with voltage-source clocks)."""
import numpy as np
import pytest

from cpelab import spec
from blocks.amplifier import datasheet

# judged on the extracted layout, not by the pre-layout datasheet (tests/test_amp_layout_proof.py::
# test_postlayout_rows holds exactly this set)
LAYOUT_ROWS = {"amp_gain_post", "amp_offset_post", "amp_supply_post", "amp_cmrr_post", "amp_psrr_post",
               "amp_noise_post", "amp_area"}

@pytest.fixture(scope="module")
def result():
    r = datasheet.collect(long=False, log=lambda *a: None)
    return r, datasheet.figures(r)


def test_every_amplifier_limit_row_passes(result):
    r, fig = result
    verdicts = datasheet.judge(fig)
    rows = spec.load()
    amp_limits = {k for k, v in rows.items()
                  if v.block == "amplifier" and v.kind == "limit" and k not in LAYOUT_ROWS}
    judged = {v["id"] for v in verdicts if v["kind"] == "limit"}
    assert judged == amp_limits, f"rows not judged: {amp_limits - judged}"
    bad = [v["msg"] for v in verdicts if not v["ok"]]
    assert not bad, bad


def test_judged_gain_offset_supply_come_from_the_clock_path(result):
    """Issues 10/11: the judged gain, offset, CMRR and supply figures of CI are the clock block's."""
    r, fig = result
    assert r["clk_by_bench"]["gain"] == "block" and r["clk_by_bench"]["mc"] == "block"
    assert len(r["mc"]) >= 3
    # the clock block's shifters draw from AVDD: more than the amplifier alone, by a little
    assert all(x["idd_uA"] > 100 for x in r["gain"])
    assert not fig["stuck"], fig["stuck"]


def test_info_rows_printed(result, tmp_path):
    r, fig = result
    verdicts = datasheet.judge(fig)
    rows = spec.load()
    infos = {k for k, v in rows.items() if v.block == "amplifier" and v.kind == "info" and k not in LAYOUT_ROWS}
    assert infos <= {v["id"] for v in verdicts}
    datasheet.make_plots(r, tmp_path / "plots")
    datasheet.write_md(r, fig, verdicts, tmp_path / "datasheet.md", tmp_path / "plots")
    text = (tmp_path / "datasheet.md").read_text()
    for rid in rows:
        if rows[rid].block == "amplifier" and rid not in LAYOUT_ROWS:
            assert f"| {rid} |" in text
    assert len(list((tmp_path / "plots").glob("*.png"))) == 6


def test_figures_are_physical(result):
    r, fig = result
    # input impedance: the element (1.26 MOhm) must be loaded by less than a few percent
    assert fig["amp_zin"] > 50.0
    # chopping removed the 1/f noise: the chopped band noise sits near the static white floor
    # (20 ms, 100 Hz bins: about +-25 % scatter) and clearly below the static transient's
    floor_nV = np.sqrt(r["fit"]["floor"]) * 1e9
    assert r["tr_chop"]["band_nV"] < 1.6 * floor_nV
    assert r["tr_static"]["band_nV"] > 1.3 * r["tr_chop"]["band_nV"]
    # start-up: every case settles, none stuck
    assert all(np.isfinite(x["t_settle_us"]) and x["t_settle_us"] < 500 for x in r["startup"])
    assert all(abs(x["vop_final"] - 1.2) < 0.05 for x in r["startup"])
    # the electrode as source raises the noise (its own thermal noise) and is printed
    assert fig["amp_noise_electrode"] > fig["amp_noise"]
