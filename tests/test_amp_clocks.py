"""The amplifier benches' clock source switch (benches.CLOCK_SOURCE): the ideal sources and the
clock block's wiring (chop_clk on AVDD and its own DVDD, PHD pins from PH1/PH1B), the planted
demodulator faults in both, and a clear error for a fault the block cannot make."""
import pytest

from blocks.amplifier import benches as b


def test_ideal_clocks_have_every_pin():
    t = b.clocks("normal", src="ideal")
    for n in ("PH1", "PH1B", "PH2", "PH2B", "PHD1", "PHD1B", "PHD2", "PHD2B"):
        assert f" {n} 0 PULSE" in t
    assert "VDDD " in t          # the DVDD probe exists (zero: no clock domain)


def test_block_clocks_wiring():
    t = b.clocks("normal", src="block")
    assert "XCLK MCLK RSTB PH1 PH1B PH2 PH2B DVDD AVSS AVDD AVSS chop_clk" in t
    assert ".include" in t and "VDDD vddd 0 dc 1.8" in t
    for pin, src in (("PHD1", "PH1"), ("PHD1B", "PH1B"), ("PHD2", "PH1B"), ("PHD2B", "PH1")):
        assert f" {pin} {src} 0" in t


def test_block_clocks_inverted_demodulator_is_planted():
    t = b.clocks("inverted", src="block")
    for pin, src in (("PHD1", "PH1B"), ("PHD1B", "PH1"), ("PHD2", "PH1"), ("PHD2B", "PH1B")):
        assert f" {pin} {src} 0" in t
    assert t != b.clocks("normal", src="block")


def test_quarter_period_fault_is_refused_with_the_block():
    with pytest.raises(ValueError, match="not possible with the clock block"):
        b.clocks("quarter", src="block")


def test_block_model_file_keeps_the_clock_fets():
    sub = ".subckt sky130_fd_pr__nfet_01v8 "
    j = b.Job(tag="t", run="", clk_src="block").to_job()
    assert sub in j.model.read_text().lower().replace(".subckt  ", ".subckt ")
    assert sub not in b.Job(tag="t", run="", clk_src="ideal").to_job().model.read_text().lower().replace(".subckt  ", ".subckt ")
