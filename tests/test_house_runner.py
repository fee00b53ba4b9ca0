"""The shared machinery: bench declarations expand conditions x seeds x points in a fixed order, the
runner prints progress, refuses unfilled placeholders and shared work folders, takes its worker
count from CPELAB_JOBS, swaps the DUT netlist per view; the datasheet writer judges rows, keeps run
times out of the datasheet and links plots relative to it.  Each check is shown able to fail."""
import re

import pytest

from blocks.element import benches as B
from blocks.element.netlists import netlist
from cpelab import bench, spec, spice
from cpelab import datasheet as DS


def test_expansion_order_and_tags():
    b = B.CORNER_CASES.with_(conditions=(("tt", 27), ("ss+hh", -40)), seeds=(1, 2))
    js = b.jobs(dut=netlist(), tag="x_")
    assert len(js) == 2 * 2 * 3
    assert [(j.corner, j.params["TEMP"], j.params["SEED"], j.params["VSER"]) for j in js[:4]] == \
        [("tt", 27, 1, 0.0), ("tt", 27, 1, 0.7), ("tt", 27, 1, 0.0), ("tt", 27, 2, 0.0)]
    assert len({j.tag for j in js}) == len(js) and js[0].tag == "x_corners_tt_27_s1_s0"
    assert js[-1].label == "corners ss+hh -40 C seed 2 b09"


def test_dut_default_and_missing(tmp_path):
    j = B.IMPEDANCE_ROW.jobs()[0]
    assert j.dut == netlist() and str(netlist()) in j.text()
    bare = B.IMPEDANCE_ROW.with_(dut=None).jobs()[0]
    with pytest.raises(spice.SimulationError, match=r"zac\.spice: \$DUT in the deck but no netlist"):
        bare.text()


def test_unfilled_placeholder_names_the_deck(tmp_path):
    j = B.series((0.0,)).with_(params={k: v for k, v in B.FIXED.items() if k != "RVB"}).jobs()[0]  # RVB not given
    with pytest.raises(spice.SimulationError, match=r"ztune\.spice: placeholders not filled: \['\$RVB'\]"):
        bench.run([j], root=tmp_path)


def test_shared_work_folder_refused(tmp_path):
    js = B.series((0.0,)).jobs() + B.series((0.0,)).jobs()
    with pytest.raises(ValueError, match="share a work folder"):
        bench.run(js, root=tmp_path)


def test_workers_from_environment(monkeypatch):
    monkeypatch.setenv("CPELAB_JOBS", "2")
    assert bench.workers_default(10) == 2 and bench.workers_default(1) == 1
    monkeypatch.setenv("CPELAB_JOBS", "junk")
    assert bench.workers_default(1000) >= 1


def test_progress_lines_and_view_swap(tmp_path):
    """Two views of the DUT in one batch: the schematic and a planted netlist (every gate capacitor
    x3): the runner includes each view's netlist and the figures differ."""
    text = netlist().read_text()
    planted = re.sub(r"\bm=(\d+)", lambda m: f"m={3 * int(m.group(1))}", text)
    planted = re.sub(r"\bmult=(\d+)", lambda m: f"mult={3 * int(m.group(1))}", planted)
    p = tmp_path / "cpe_element_x3.spice"
    p.write_text(planted)
    lines = []
    res = bench.run_views({"sch": (netlist(), [B.IMPEDANCE_ROW]), "x3": (p, [B.IMPEDANCE_ROW])},
                          root=tmp_path / "sim", log=lines.append)
    assert len(lines) == 2 and all(re.match(r"^\[[12]/2\] (sch|x3) impedance tt 27 C \.\.\. [\d.]+ s$", s)
                                   for s in lines), lines
    a, b = res["sch"]["impedance"][("tt", 27, "")], res["x3"]["impedance"][("tt", 27, "")]
    assert b["ca"] > 1.5 * a["ca"]
    assert str(p) in (tmp_path / "sim" / "x3_impedance_tt_27" / "zac.spice").read_text()


def test_datasheet_writer(tmp_path):
    rows = spec.load()
    v = [DS.verdict(rows, "elem_phase", [-46.0, -44.0], -45.0, [-46.0, -44.0], "planted good"),
         DS.verdict(rows, "elem_ca_nominal", [7.0, 10.0], 10.0, [7.0, 10.0], "planted low"),
         DS.verdict(rows, "elem_area", None, None, None, "no layout")]
    assert [x["ok"] for x in v] == [True, False, None] and DS.failed(v)
    assert not DS.failed([v[0], v[2]])
    plots = tmp_path / "plots"
    plots.mkdir()
    (plots / "a.png").write_bytes(b"")
    md = DS.write(tmp_path / "datasheet.md", "t", ["intro", ""], v, "Rows", [["## S", "", "x"]], plots)
    text = md.read_text()
    assert "| elem_ca_nominal |" in text and "**FAIL**" in text and "not measured" in text
    assert "![a](plots/a.png)" in text and "Run time" not in text
    log = DS.runtime_log(tmp_path / "rt.log", "element", "short", {"x": 1.234})
    assert '"x": 1.2' in log.read_text()
