"""Planted faults (issue 10, Proof): each must fail the row it should, with the same benches and
the same judging as the datasheet.  A malformed netlist and a non-converging bench fail clearly."""
import dataclasses

import numpy as np

import pytest

from cpelab import spec, spice
from blocks.amplifier import benches as b
from blocks.amplifier import characterise as c
from blocks.amplifier import design

ROWS = spec.load()
SEEDS = [1, 2, 3]


def _offset_row(clk, seeds=SEEDS):
    r = c.mc(seeds, clk=clk, tag=f"fault_{clk}_{b.CLOCK_SOURCE}", per_job=1)
    return ROWS["amp_offset"].judge(b.mc_stat([x["offset_uV"] for x in r])["mean_abs_3s"])


def _gain_row(**kw):
    g = c.gain([("tt", 27.0, 3.3)], **kw)[0]["gain"]
    return ROWS["amp_gain"].judge(g), g


# the quarter-period delay exists only with voltage-source clocks; the inverted demodulator is planted
# through the clock block (its PHD pins taken from the wrong phase of chop_clk: PH1B for PH1)
@pytest.mark.parametrize("clk,src", [("quarter", "ideal"), ("inverted", "block")])
def test_misphased_demodulator_fails_offset_and_gain(clk, src):
    with b.clock_source(src):
        ok, msg = _offset_row(clk, SEEDS[:2] if src == "ideal" else SEEDS[:1])
        assert not ok, f"demodulator {clk} ({src} clocks): offset row still passes: {msg}"
        (ok, msg), g = _gain_row(clk=clk, tag=f"fault_gain_{clk}_{src}")
        assert not ok, f"demodulator {clk} ({src} clocks): gain row still passes: {msg}"


@pytest.mark.parametrize("scale", [1.03, 0.97])
def test_missized_gain_resistor_fails_gain(scale):
    amp = b.variant_netlist(f"rg{scale:g}", dataclasses.replace(design.Sizes(), rg_scale=scale))
    (ok, msg), g = _gain_row(amp=amp, tag=f"fault_rg{scale:g}")
    assert not ok, f"Rg x {scale}: gain {g:.3f} still passes: {msg}"


def test_malformed_netlist_is_a_clear_error(tmp_path):
    bad = tmp_path / "chopper_ia.spice"
    text = b.amp_netlist().read_text()
    bad.write_text(text.replace("sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v6", 1))
    j = b.Job(tag="fault_malformed", amp=bad, run=b.tran(0.05e-3, "g.dat", b.VEC), expect=("g.dat",), timeout=120)
    with pytest.raises(spice.SimulationError) as e:
        b.run_jobs([j])
    assert "chopper_ia.spice" in str(e.value) and ("g5v0d10v6" in str(e.value) or "unknown" in str(e.value).lower())


def test_truncated_schematic_is_a_clear_error(tmp_path):
    from cpelab.netlist import NetlistError
    sch = tmp_path / "chopper_ia.sch"
    sch.write_text("v {xschem version=3.4.5 file_version=1.2\n}\nK {}\nV {}\nS {}\n")
    with pytest.raises(NetlistError):
        b.amp_netlist(sch, tmp_path / "out")


def test_non_converging_bench_is_a_clear_error():
    """Tolerances below double precision: ngspice cannot converge ('timestep too small')."""
    j = b.Job(tag="fault_nonconv", params={"OPTIONS": ".option reltol=1e-12 abstol=1e-22 vntol=1e-16 chgtol=1e-22"},
              run=b.tran(0.3e-3, "g.dat", b.VEC), expect=("g.dat",), timeout=120)
    with pytest.raises(spice.SimulationError) as e:
        b.run_jobs([j])
    msg = str(e.value)
    assert "chopped.spice" in msg and "fault_nonconv" in msg and "timestep too small" in msg.lower()


def test_transient_cut_short_is_not_judged(tmp_path):
    """ngspice writes what it has when a transient aborts mid-way (seen with .option klu at a clock
    edge); a table that stops before tstop is an error naming the file, never a figure."""
    rows = [f"{t:.6e} " + " ".join(f"{t:.6e} 0" for _ in range(len(b.COLS))) for t in np.linspace(0, 0.15e-3, 50)]
    p = tmp_path / "mc_2.dat"
    p.write_text("\n".join(r[len(r.split()[0]) + 1:] for r in rows) + "\n")
    with pytest.raises(spice.SimulationError) as e:
        b.read(p, c.TSTOP)
    assert "did not converge" in str(e.value) and "mc_2.dat" in str(e.value)


def test_bench_timeout_is_a_clear_error():
    j = b.Job(tag="fault_timeout", run=b.tran(50e-3, "g.dat", b.VEC), expect=("g.dat",), timeout=3)
    with pytest.raises(spice.SimulationError) as e:
        b.run_jobs([j])
    assert "did not finish within 3 s" in str(e.value)
