"""Design equations of the order-1.5 filter (blocks/filter/design.py) and its netlist (no simulator)."""
import math

import numpy as np
import pytest

from blocks.filter import design as D
from blocks.filter import schematic as S
from blocks.filter.netlist import filter_netlist, non_kit_lines


def test_closed_form_meets_its_own_definition():
    d = D.design(fc=5e3, ca=10e-9)
    assert abs(20 * math.log10(abs(d.response([d.fc])[0])) + 10 * math.log10(2)) < 1e-6   # -3.01 dB at fc
    assert abs(abs(d.response([1.0])[0]) - 1) < 0.02                                     # unity pass band
    assert abs(d.fc_for(d.ca) - d.fc) / d.fc < 1e-6
    # far above both corners: order 1.5 -> -30 dB/dec and -135 deg
    assert abs(d.slope(1e4 * d.fc, 1e5 * d.fc) + 30) < 0.2
    assert abs(d.phase_deg([1e5 * d.fc])[0] + 135) < 1.0
    # |Z_element(f_a)| = Ra, f_b = rho f_a, tau_b = Rb (Cb + CL)
    assert abs(1 / (d.ca * math.sqrt(2 * math.pi * d.fa)) - d.ra) / d.ra < 1e-9
    assert abs(1 / (2 * math.pi * d.rb * (d.cb + d.cl)) - d.fb) / d.fb < 1e-9


def test_design_scales_with_ca_and_fc():
    a, b = D.design(5e3, ca=10e-9), D.design(5e3, ca=20e-9)
    assert abs(a.ra / b.ra - 2) < 1e-9                 # Ra ~ 1/Ca at fixed fc
    c = D.design(10e3, ca=10e-9)
    assert abs(a.ra / c.ra - math.sqrt(2)) < 1e-9      # Ra ~ fc^-0.5
    # larger Ca lowers the cut-off of a fixed design
    assert a.fc_for(1.3 * a.ca) < a.fc


def test_design_uses_the_measured_ca():
    ca = D.measured_ca()
    assert 5e-9 < ca < 20e-9
    assert D.design().ca == ca


def test_bad_inputs_are_clear_errors(tmp_path):
    with pytest.raises(D.DesignError, match="order 1.5 only"):
        D.design(order=2.0, ca=1e-8)
    with pytest.raises(D.DesignError, match="positive frequency"):
        D.design(fc=-1, ca=1e-8)
    with pytest.raises(D.DesignError, match="Ca must be positive"):
        D.design(ca=0.0)
    with pytest.raises(D.DesignError, match="must be numbers"):
        D.design(fc="abc", ca=1e-8)
    bad = tmp_path / "datasheet.md"
    bad.write_text("no Ca here\n")
    with pytest.raises(D.DesignError, match="no 'Ca = "):
        D.measured_ca(bad)


def test_resistor_segments_give_the_value():
    for r in (2.69e5, 6.58e5, 2.1e5):
        n, length = D.segments(r)
        assert length <= D.SEG_MAX_UM
        assert abs(n * (D.R_UM * length + D.R_END) - r) / r < 1e-3
    with pytest.raises(D.DesignError):
        D.segments(100.0)


def test_eq12_frequency_scaling():
    """004's fractional low-pass form: scaling b by w0 keeps the shape (a pure frequency scaling);
    the printed w0^(alpha-1) does not (the response shape then depends on f0)."""
    x = np.logspace(-2, 2, 200)
    for scaling, same in (("w0", True), ("paper", False)):
        h1 = np.abs(D.eq12_response(x * 100.0, 1.5, 100.0, scaling))
        h2 = np.abs(D.eq12_response(x * 5e3, 1.5, 5e3, scaling))
        assert np.allclose(h1, h2, rtol=1e-9) == same


def test_netlist_holds_only_kit_devices_and_the_element():
    d = D.design()
    text = filter_netlist(d).read_text()
    assert ".subckt frac_lpf IN OUT VB VDD GND" in text
    assert non_kit_lines(text) == []
    assert "cpe_element" in text and "cap_mim_m3_1" in text and text.startswith(".include ")
    # planted: an ideal resistor and an ideal capacitor inside the block are found
    planted = text.replace("\n.ends", "\nR1 Y OUT 1meg\nC9 OUT GND 10p\n.ends")
    assert len(non_kit_lines(planted)) == 2
    # the integer-capacitor fault removes the element
    cap = filter_netlist(d, fault="cap").read_text()
    assert "cpe_element" not in cap and non_kit_lines(cap) == []
    with pytest.raises(ValueError):
        S.schematic_text(d, fault="nonsense")


def test_committed_schematic_is_what_the_design_gives():
    """blocks/filter/frac_lpf.sch/.sym are generated (python -m blocks.filter.schematic): they must
    match the current design, or the committed views are stale."""
    d = D.design()
    assert (S.HERE / "frac_lpf.sch").read_text() == S.schematic_text(d)
    assert (S.HERE / "frac_lpf.sym").read_text() == S.symbol_text()
    assert (S.HERE / S.ELEM_SYM).read_text() == S.element_symbol_text()


def test_vb_drive_follows_the_element_rows(monkeypatch):
    """The filter drives VB as the element's rows do: 10 kOhm + CDEC for an element without the
    on-chip limiter, an RVB source and nothing else for one with it; a decoupling part in the
    element's row conditions, or neither parameter, is an error."""
    from blocks.filter import benches as B
    from cpelab import blocks
    eb = blocks.get("element").benches
    corners = eb["corners"]
    lines, _ = B.vb_drive()
    assert ("CDEC" in corners.params and "Rlim vbs vb 10k" in lines) or \
           ("RVB" in corners.params and lines.startswith("Rvb vbs vb "))
    monkeypatch.setitem(eb, "corners", corners.with_(params={"RVB": "50", "DECOUPLE": "* no capacitor on VB"}))
    lines, text = B.vb_drive("3")
    assert lines == "Rvb3 vbs3 vb3 50" and "no capacitor" in text
    monkeypatch.setitem(eb, "corners", corners.with_(params={"RVB": "50", "DECOUPLE": "Cdec vb ret 1u"}))
    with pytest.raises(Exception, match="must not decouple VB"):
        B.vb_drive()
    monkeypatch.setitem(eb, "corners", corners.with_(params={}))
    with pytest.raises(Exception, match="neither RVB nor CDEC"):
        B.vb_drive()
