"""SG13G2 characterisation: the committed device data is what the kit benches give; kit errors are clear."""
import json

import numpy as np
import pytest

from blocks.element_sg13g2 import devices, kit, sizing
from cpelab import spice


def test_device_data_matches_benches(tmp_path):
    committed = json.loads(devices.OUT.read_text())
    fresh = devices.measure()
    assert len(fresh["cgg"]) == len(committed["cgg"]) == 15
    for a, b in zip(fresh["cgg"], committed["cgg"]):
        assert (a["corner"], a["temp_C"]) == (b["corner"], b["temp_C"])
        assert np.allclose(a["cgg_fF_um2"], b["cgg_fF_um2"], rtol=1e-3)
    for a, b in zip(fresh["res"], committed["res"]):
        assert a["device"] == b["device"] and np.isclose(a["r_um_ohm"], b["r_um_ohm"], rtol=1e-3)


def test_measured_device_facts():
    dd = devices.DeviceData()
    c0, c07 = dd.cgg_at(0.0), dd.cgg_at(0.7)
    assert 1.2 < c0 < 1.5 and 3.3 < c07 < 4.0          # fF/um^2, tt 27 C
    r_end, r_um = dd.res("rppd")
    assert 480 < r_um < 540                              # ohm/um at W = 0.5 um (260 ohm/sq class)
    lo, hi = dd.res("rppd", "rlo")[1], dd.res("rppd", "rhi")[1]
    assert 0.85 < lo / r_um < 0.95 and 1.05 < hi / r_um < 1.15
    k = sizing.kit_inputs(dd)
    assert k.cgg0 == pytest.approx(c0) and k.k_tune == pytest.approx(c07 / c0)


def test_missing_kit_is_a_clear_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="IHP SG13G2 kit not found"):
        kit.model_lines("tt")


def test_unknown_corner_and_unfilled_placeholder(tmp_path):
    with pytest.raises(kit.KitError, match="unknown SG13G2 corner"):
        kit.model_lines("xx")
    with pytest.raises(kit.KitError, match="placeholders not filled: \\{WF\\}"):
        kit.run("cgg.spice", workdir=tmp_path / "c", expect=("cgg.dat",), LG=20)


def test_broken_deck_names_the_cause(tmp_path):
    deck = "* broken\n{MODELS}\n.temp {TEMP}\nXM1 a b c d no_such_device w=1u l=1u\n.control\nop\nwrdata x.dat v(a)\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match="broken.spice|no_such_device|unknown"):
        kit.run(deck, name="broken.spice", workdir=tmp_path / "b", expect=("x.dat",))
