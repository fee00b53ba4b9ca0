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


def test_sk_closed_form_meets_its_own_definition():
    """Phase C section: nodal solution = a/(s^1.5 + b s^0.5 + a) for an ideal element and buffer; its
    relative -3 dB point (element as Rp || CPE) is the design's fc; order 1.5 above the cut-off."""
    d = D.sk_design(fc=2.5e3, ca=10e-9, r_ratio=0.4)
    f = np.logspace(1, 6, 50)
    s = 2j * math.pi * f
    ideal = d.a / (s ** 1.5 + d.b * s ** 0.5 + d.a)
    assert np.allclose(d.response(f, rp=0.0), ideal, rtol=1e-9)
    assert abs(d.fc_for(d.ca) / d.fc - 1) < 1e-6
    assert abs(d.slope(1e3 * d.fc, 1e4 * d.fc) + 30) < 0.1
    # inside the element's band (10-100 kHz) it is within 0.5 dB/dec of -30 (the cascade: -18)
    assert abs(d.slope(1e4, 1e5) + 30) < 0.5
    # eq. 12 shape (paper 004, a0 and b0 at alpha = 1.5) and R2 = r_ratio R1
    a, b = D.eq12_coefficients(1.5, d.f0)
    assert abs(d.a / a - 1) < 1e-9 and abs(d.b / b - 1) < 1e-9 and abs(d.r2 / d.r1 - 0.4) < 1e-12
    # the buffer's output resistance sets a floor Rout/R1 in the stop band
    hf = abs(d.response([1e8], ro=1e3)[0])
    assert abs(hf / (1e3 / d.r1) - 1) < 0.05
    with pytest.raises(D.DesignError):
        D.sk_design(fc=-1.0, ca=10e-9)
    with pytest.raises(D.DesignError):
        D.sk_design(fc=2.5e3, ca=10e-9, order=2.0)


def test_sk_design_scales_with_ca():
    """R1, R2 ~ 1/Ca at fixed shape (b/a = (R1 + R2) Ca); C1 ~ Ca."""
    a, b = D.sk_design(2.5e3, ca=10e-9, rp=1e15), D.sk_design(2.5e3, ca=20e-9, rp=1e15)
    assert abs(a.r1 / b.r1 - 2) < 1e-3 and abs(a.c1 / b.c1 - 0.5) < 1e-3


def test_netlist_holds_only_kit_devices_and_the_element():
    d = D.sk_design()
    text = filter_netlist(d).read_text()
    assert ".subckt frac_lpf IN OUT VB VDD GND" in text
    assert non_kit_lines(text) == []
    assert "cpe_element" in text and "cap_mim_m3_1" in text and text.startswith(".include ")
    # planted: an ideal resistor and an ideal capacitor inside the block are found
    planted = text.replace("\n.ends", "\nR9 A OUT 1meg\nC9 OUT GND 10p\n.ends")
    assert len(non_kit_lines(planted)) == 2
    # the integer-capacitor fault removes the element
    cap = filter_netlist(d, fault="cap").read_text()
    assert "cpe_element" not in cap and non_kit_lines(cap) == []
    with pytest.raises(ValueError):
        S.schematic_text(d, fault="nonsense")


def test_committed_schematic_is_what_the_design_gives():
    """blocks/filter/frac_lpf.sch/.sym are generated (python -m blocks.filter.schematic): they must
    match the current design, or the committed views are stale."""
    d = D.sk_design()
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
