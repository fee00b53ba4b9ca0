"""Lab 04 grader: netlist the student's chopper amplifier (xschem), check it holds kit devices only,
simulate it chopped (voltage-source clocks, 1 kOhm source, tt 27 C 3.3 V) and judge amp_gain and
amp_offset with the block's own benches and spec rows.

Run:  pytest labs/04 [--submission FOLDER]   (or LAB_SUBMISSION=FOLDER; default the stub;
      'reference' grades blocks/amplifier).  Each failure names the row, the condition and the miss.
Grading conditions (smaller than the datasheet, stated here): gain at tt 27 C 3.3 V; offset
|mean| + 3 sigma over Monte Carlo seeds 1-4 (the datasheet uses 30); every simulator run has a
timeout and a run that stops early is an error, never a figure.
"""
import re

import pytest

from blocks.amplifier import benches as B
from blocks.amplifier import characterise as C
from blocks.amplifier.block import KIT_DEVICES
from blocks.amplifier.design import PINS
from cpelab import spec
from cpelab.grading import check_logs, fresh_dir
from cpelab.netlist import ideal_elements
from cpelab.spice import SimulationError

ROWS = spec.load()
SEEDS = [1, 2, 3, 4]
TIMEOUT = 240


def fail(msg):
    pytest.fail(msg, pytrace=False)


def test_subcircuit_and_pins(parsed):
    if parsed.subckt != "chopper_ia":
        fail("the schematic must netlist as .subckt chopper_ia (name the files chopper_ia.sch/.sym)")
    if parsed.pins != list(PINS):
        fail(f"pins must be {' '.join(PINS)} in that order (the symbol's order); got {' '.join(parsed.pins)}")


def test_only_kit_devices(netlist):
    bad = ideal_elements(netlist.read_text(), KIT_DEVICES)
    if bad:
        fail(f"{len(bad)} netlist line(s) are not kit devices ({', '.join(KIT_DEVICES)}): an ideal "
             f"element, a behavioural source or another subcircuit cannot be signed off; first: {bad[0][:120]}")


@pytest.fixture(scope="session")
def kit_only(netlist, parsed):
    """Simulate only a filtered, kit-device amplifier: an ideal op-amp would otherwise pass the figures."""
    if parsed.subckt != "chopper_ia" or parsed.pins != list(PINS):
        fail("not simulated: the subcircuit name or pins differ (see test_subcircuit_and_pins)")
    if ideal_elements(netlist.read_text(), KIT_DEVICES):
        fail("not simulated: the netlist holds non-kit elements (test_only_kit_devices)")
    return netlist


@pytest.fixture(scope="session")
def gain_run(kit_only, work):
    try:
        js = C.gain_jobs([("tt", 27.0, 3.3)], tag="lab04_gain", amp=kit_only)
        for j in js:
            j.timeout, j.clk_src, j.linear_r = TIMEOUT, "ideal", True
        wd = B.run_jobs(js, root=fresh_dir(work / "sim_gain"))[0]
        err = check_logs([wd])
        if err:
            fail(f"the gain bench failed on your netlist (an error in the simulator log fails the run): {err}")
        return B.gain_figures(B.read(wd / "g.dat", C.TSTOP))
    except SimulationError as exc:
        fail(f"the gain bench failed on your netlist: {exc}")


@pytest.fixture(scope="session")
def offset_run(kit_only, work):
    try:
        tstop = C.TSTOP
        js = [B.Job(tag=f"lab04_mc_{s}", amp=kit_only, mm=True, clk_src="ideal", linear_r=True,
                    params={"CMSRC": f"sin(0 {C.CM_AMP:g} {B.F_SIG:g})"},
                    run=B.tran(tstop, "mc.dat", B.VEC, seeds=[s]), expect=(f"mc_{s}.dat",), timeout=TIMEOUT)
              for s in SEEDS]
        wds = B.run_jobs(js, root=fresh_dir(work / "sim_mc"))
        err = check_logs(wds)
        if err:
            fail(f"the offset bench failed on your netlist (an error in the simulator log fails the run): {err}")
        runs = [B.cm_figures(B.read(wd / f"mc_{s}.dat", tstop), C.CM_AMP) for s, wd in zip(SEEDS, wds)]
    except SimulationError as exc:
        fail(f"the offset Monte Carlo bench failed on your netlist: {exc}")
    return B.mc_stat([r["offset_uV"] for r in runs]), runs


def test_amp_gain(gain_run):
    ok, msg = ROWS["amp_gain"].judge(gain_run["gain"])
    if not ok:
        fail(f"{msg} [tt 27 C 3.3 V, 5 mV at 1 kHz, 1 kOhm source]")


def test_amp_offset(offset_run):
    st, runs = offset_run
    ok, msg = ROWS["amp_offset"].judge(st["mean_abs_3s"])
    if not ok:
        stuck = [s for s, r in zip(SEEDS, runs) if r["stuck"]]
        fail(f"{msg} [seeds {SEEDS[0]}-{SEEDS[-1]}, tt 27 C]" +
             (f"; output common mode stuck away from 1.2 V in seeds {stuck}" if stuck else ""))
