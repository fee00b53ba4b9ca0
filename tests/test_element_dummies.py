"""Issue 8: the element's dummies are in the schematic, so LVS is exact-count with them.

- the committed schematic draws exactly the dummies the layout plan draws (capacitor dummies with
  every terminal on PW, resistor dummies with both ends and body on RET), and a schematic written
  without them is not the committed one (the stale check, tests/test_element_schematic.py, fails);
- a row-end capacitor dummy deleted from the GDS fails LVS (device count), the reference passes
  (tests/test_layout_proof.py: dummies deleted or mis-tied in the extracted netlist fail too).
"""
import re

import pytest

from blocks.element import layout_faults, netlists, placement, resarray, schematic
from blocks.element.block import FLOW as flow
from blocks.element.sizing import element_sizing


def _dummies(text):
    fets = [ln.split() for ln in text.splitlines() if re.match(r"XMD", ln)]
    res = [ln.split() for ln in text.splitlines() if re.match(r"XRD\d", ln)]
    return fets, res


def test_schematic_dummies_follow_the_layout_plan():
    s = element_sizing()
    fets, res = _dummies(netlists.netlist(lvs=True).read_text())
    dp = placement.dummy_plan(s)
    m = lambda t: int(dict(x.split("=", 1) for x in t if "=" in x)["m"])
    assert sum(m(f) for f in fets) == len(dp["x"]) + sum(n for _, n in dp["y"])
    assert all(f[1:5] == ["PW"] * 4 for f in fets)
    assert len(res) == len(resarray.plan(s).dummies()) and all(r[1:4] == ["RET"] * 3 for r in res)


def test_schematic_without_dummies_is_stale(tmp_path, monkeypatch):
    monkeypatch.setattr(schematic, "_dummies", lambda *a: None)
    sch, _ = schematic.write(tmp_path)
    assert sch.read_text() != (schematic.REF / sch.name).read_text()


def test_gds_dummy_missing_fails_lvs(tmp_path):
    gds = flow.build_layout()
    bad = layout_faults.fault_dummy_missing(gds, tmp_path / "cpe_element.gds")
    r = flow.run_lvs(bad, flow.schematic_netlist("sizing"), tmp_path / "lvs")
    assert not r["pass"]
    assert any("nfet_g5v0d10v5" in p for p in r["devices"]) or not r["netgen_pass"], r
