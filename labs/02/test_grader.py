"""Lab 02 grader: netlist the student's xschem schematic, simulate it, judge every element row.

Run:  pytest labs/02 [--submission FOLDER]   (or LAB_SUBMISSION=FOLDER; default the stub;
      'reference' grades blocks/element).  Each failure names the row, the condition and the miss.
"""
import re

import pytest

import lab02_topology
from blocks.element import benches as B
from blocks.element.block import KIT_DEVICES
from cpelab import bench, spec
from cpelab.grading import check_logs, fresh_dir
from cpelab.netlist import ideal_elements as _ideal
from cpelab.spice import SimulationError

ROWS = spec.load()
# The spec rows are stated over tt ss ff sf fs hh ll x -40/27/85 C (21 conditions; the long datasheet
# runs them all).  The grader runs tt 27 C and the 4 conditions where each row's extreme lies, from
# the direction every figure moves (measured on the reference, blocks/element/datasheet.md):
# - the ladder's time constants (so the phase band and Ca ~ R^-0.5 C^0.5) are extreme where R is:
#   hh -40 C (R +15 % and cold: res_xhigh_po's tempco is negative) and ll 85 C (R lowest);
# - series tuning (the Cgg(V) ratio) is lowest at the fs corner and cold (fs -40 C: 1.384 vs 1.432
#   at tt 27 C), bulk tuning lowest and bulk current highest hot, fs lowest (fs 85 C: 1.201);
# On the reference every row's worst case over the 21 lies in these 5.  The handout lists exactly
# these (test_handout_conditions).  They run through the block's own bench declaration
# (B.CORNER_CASES with these conditions), not the datasheet's short set B.SHORT.
CONDS = [("tt", 27), ("hh", -40), ("ll", 85), ("fs", -40), ("fs", 85)]
MAX_GATE_AREA_NOTE = "device area from the netlist (gate + resistor), a lower bound of the layout area"


def ideal_elements(text):
    return _ideal(text, KIT_DEVICES)


def fail(msg):
    pytest.fail(msg, pytrace=False)


def _lines(text):
    return [ln for ln in re.sub(r"\n\+", " ", text).splitlines() if ln.strip() and ln.strip()[0] not in "*."]


def test_subcircuit_and_pins(netlist):
    text = netlist.read_text()
    m = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)
    if not m or m.group(1) != "cpe_element":
        fail("the schematic must netlist as .subckt cpe_element (name the files cpe_element.sch/.sym)")
    if m.group(2).split() != ["IN", "RET", "VB", "DNW"]:
        fail(f"pins must be IN RET VB DNW in that order (the symbol's order); got {m.group(2)}")


def test_only_kit_devices(netlist):
    bad = ideal_elements(netlist.read_text())
    if bad:
        fail(f"the element may hold only nfet_g5v0d10v5 gates and res_xhigh_po_0p35 / _1p41 resistors; "
             f"found {len(bad)} other element(s), first: {bad[0]!r}")


def test_topology(parsed):
    """LVS-style check against the lab's topology (sizes free): names the device and the net."""
    probs = lab02_topology.check(parsed)
    if probs:
        fail("connectivity differs from the lab's element: " + "; ".join(probs[:6])
             + (f" (and {len(probs) - 6} more)" if len(probs) > 6 else ""))


def test_handout_conditions():
    """The handout and the grader name the same corners and temperatures."""
    from pathlib import Path
    listed = lab02_topology.handout_conditions((Path(__file__).with_name("handout.md")).read_text())
    if listed != sorted(CONDS):
        fail(f"labs/02/handout.md lists {listed} between its grader-conditions marks; the grader runs {CONDS}")


@pytest.fixture(scope="session")
def results(netlist, parsed, work):
    if ideal_elements(netlist.read_text()):
        fail("not simulated: the netlist holds non-kit elements (see test_only_kit_devices)")
    probs = lab02_topology.check(parsed)
    if probs:
        fail(f"not simulated: the connectivity differs from the lab's element (see test_topology): {probs[0]}")
    imp, cor = B.IMPEDANCE_ROW, B.CORNER_CASES.with_(conditions=tuple(CONDS))
    jobs = imp.jobs(dut=netlist, tag="g_") + cor.jobs(dut=netlist, tag="g_")
    sim = fresh_dir(work / "sim")          # every run starts from an empty folder
    try:
        wds = bench.run(jobs, root=sim)
    except SimulationError as exc:
        fail(f"simulating your element failed: {exc}")
    err = check_logs(wds)
    if err:
        fail(f"simulating your element failed (an error in the simulator log fails the run even when "
             f"its output files exist): {err}")
    return {"imp": imp.measure(imp, wds[:1])[("tt", 27, "")], "corners": cor.measure(cor, wds[1:])}


def judge(rid, value, where):
    ok, msg = ROWS[rid].judge(value)
    if not ok:
        fail(f"{msg}; worst case at {where}")


def _worst(results, key, row):
    vals = [(c[key], f"{c['corner']} {c['temp']} C") for c in results["corners"]]
    lo, hi = ROWS[row].lo, ROWS[row].hi
    if hi is not None and lo is not None:
        return max(vals, key=lambda v: max(lo - v[0], v[0] - hi))
    if lo is not None:
        return min(vals)
    return max(vals)


def test_elem_phase(results):
    for key, bias in (("ph_s0", "series bias 0 V"), ("ph_s07", "series bias 0.7 V")):
        v, where = _worst(results, key, "elem_phase")
        judge("elem_phase", v, f"{where}, {bias}")


def test_elem_ca_nominal(results):
    v, where = _worst(results, "ca_s0", "elem_ca_nominal")
    judge("elem_ca_nominal", v, where)


def test_elem_tune_series(results):
    v, where = _worst(results, "ratio_series", "elem_tune_series")
    judge("elem_tune_series", v, where)


def test_elem_tune_bulk(results):
    v, where = _worst(results, "ratio_bulk", "elem_tune_bulk")
    judge("elem_tune_bulk", v, where)


def test_elem_bulk_current(results):
    v, where = _worst(results, "i_bulk_ua", "elem_bulk_current")
    judge("elem_bulk_current", v, where)


def test_elem_area(netlist):
    """Layout is lab 03's; here the drawn device area must fit (necessary, not sufficient)."""
    area = 0.0
    for ln in _lines(netlist.read_text()):
        kv = dict(t.split("=", 1) for t in ln.split() if "=" in t)
        try:
            m = float(kv.get("m", 1))
            if "nfet_g5v0d10v5" in ln:
                area += float(kv["W"]) * float(kv["L"]) * m
            elif "res_xhigh_po_0p35" in ln:
                area += 0.35 * float(kv["L"]) * m
            elif "res_xhigh_po_1p41" in ln:
                area += 1.41 * float(kv["L"]) * m
        except (KeyError, ValueError):
            fail(f"cannot read device sizes from netlist line {ln!r}")
    ok, msg = ROWS["elem_area"].judge(area / 1e6)
    if not ok:
        fail(f"{msg} ({MAX_GATE_AREA_NOTE})")
