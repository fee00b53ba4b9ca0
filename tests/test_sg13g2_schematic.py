"""SG13G2 sizing and schematic: generated from the shared synthesis and the device data; netlisted by xschem."""
import json
import re

import numpy as np

import cpelab.kitsizing
import cpelab.ladder
from blocks.element_sg13g2 import schematic, sizing


def test_sizing_goes_through_the_shared_synthesis(monkeypatch):
    calls = []
    real = cpelab.ladder.synthesize

    def spy(*a, **k):
        calls.append((a, k))
        return real(*a, **k)
    monkeypatch.setattr(cpelab.kitsizing, "synthesize", spy)   # the shared sizing calls it
    s = sizing.element_sizing()
    assert len(calls) == 1
    k = s.inputs
    band = calls[0][0][2]
    assert band[0] == 1e3 / k.band_margin and np.isclose(band[1], 100e3 * k.k_tune * k.band_margin)
    # the ladder as drawn keeps Ca and the phase of the synthesis (ideal devices)
    lad = sizing.sized_ladder(s)
    f = np.logspace(3, 5, 81)
    ca = np.exp(np.mean(np.log(cpelab.ladder.pseudo_capacitance(lad.impedance(f), f, 0.5))))
    assert abs(ca / 10e-9 - 1) < 0.01
    assert cpelab.ladder.phase_error(lad, 1e3, 1e5) < 2.6


def test_committed_sizing_and_schematic_are_current():
    s = sizing.element_sizing()
    committed = json.loads(sizing.OUT.read_text())
    assert [c["nf"] for c in committed["caps"]] == [c.nf for c in s.caps]
    assert [r["ninst"] for r in committed["res"]] == [r.ninst for r in s.res]
    assert schematic.SCH.read_text() == schematic.schematic_text(s), \
        "cpe_element_sg13g2.sch is stale: run python -m blocks.element_sg13g2.schematic"
    assert schematic.SYM.read_text() == schematic.symbol_text()


def test_netlist_has_only_kit_devices(tmp_path):
    net = schematic.netlist(out_dir=tmp_path).read_text()
    assert re.search(r"^\.subckt cpe_element_sg13g2 IN RET VB ISO", net, re.M)
    inst = [ln.split() for ln in net.splitlines() if ln[:1] in "XRCLMDVIEGFBH" and not ln.startswith("*")]
    models = {f[0][0]: set() for f in inst}
    for f in inst:
        assert f[0][0] == "X", f"non-kit element in the block: {' '.join(f)}"
        models[f[0][0]].add(next(x for x in f[1:] if x in ("sg13_hv_nmos", "rppd", "isolbox")))
    s = sizing.element_sizing()
    nmos = [f for f in inst if "sg13_hv_nmos" in f]
    w = sum(float(re.search(r"w=([0-9.]+)u", " ".join(f)).group(1)) for f in nmos)
    assert np.isclose(w * 20.0, s.gate_area_um2(), rtol=1e-4)


def test_broken_schematic_is_a_clear_error(tmp_path):
    bad = tmp_path / "cpe_element_sg13g2.sch"
    bad.write_text(schematic.SCH.read_text().replace("sg13g2_pr/rppd.sym", "sg13g2_pr/no_such.sym"))
    import pytest
    from cpelab.spice import SimulationError
    with pytest.raises(SimulationError):
        schematic.netlist(bad, out_dir=tmp_path / "o")
