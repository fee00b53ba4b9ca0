"""One kit-parametric sizing (issue 14): both kits' sizings go through cpelab.kitsizing.size_element,
and the device mapping reacts to the device data it is given (a planted wrong Cgg changes the sizes)."""
from __future__ import annotations

import json

import pytest

from cpelab import kitsizing


def _spy(monkeypatch):
    calls = []
    real = kitsizing.size_element

    def spy(*a, **kw):
        calls.append(a[4] if len(a) > 4 else kw["k"])
        return real(*a, **kw)
    monkeypatch.setattr(kitsizing, "size_element", spy)
    return calls


def test_both_kits_use_the_shared_sizing(monkeypatch):
    """SG13G2: the whole shared sizing (size_element).  SKY130 (issue 8): the ladder is the element's
    robust fit with its load and bulk limiter (blocks.element.sizing.robust_ladder), and the device
    mapping is the shared one: every gate capacitor from kitsizing.gate_fingers and every 0.35 um
    resistor from kitsizing.res_segments with the SKY130 device data (a short resistor is drawn in
    parallel segments instead, RES_SEG_MIN)."""
    from blocks.element import sizing as sky
    from blocks.element_sg13g2 import sizing as sg
    calls = _spy(monkeypatch)
    s2 = sg.element_sizing()
    assert len(calls) == 1 and calls[0].res_w == s2.inputs.res_w
    caps, res = kitsizing.map_devices(s2.ladder, calls[0])
    assert [(c[2], c[4]) for c in caps] == [(c.w, c.nf) for c in s2.caps]
    assert [(r[2], r[3]) for r in res] == [(r.l, getattr(r, "nseg", getattr(r, "ninst", None))) for r in s2.res]
    s1 = sky.element_sizing()
    k = sky.kit_devices()
    lad = s1.ladder
    for c, target in zip(s1.caps, list(lad.C) + [lad.Cp]):
        w, l, nf = kitsizing.gate_fingers(target, k)
        assert (c.w, c.nf) == (w, nf)
    narrow = [(r, x) for r, x in zip(s1.res, list(lad.R) + [lad.Rp]) if r.model == "res_xhigh_po_0p35" and r.npar == 1]
    assert narrow and all((r.l, r.nseg) == kitsizing.res_segments(x, k, r.name) for r, x in narrow)


def test_sg13g2_sizing_matches_committed_record():
    from blocks.element_sg13g2 import sizing as sg
    rec = json.loads(sg.OUT.read_text())
    s = sg.element_sizing()
    assert [(c.w, c.nf) for c in s.caps] == [(c["w"], c["nf"]) for c in rec["caps"]]
    assert [(r.l, r.ninst) for r in s.res] == [(r["l"], r["ninst"]) for r in rec["res"]]


def test_planted_wrong_device_data_changes_sizes():
    k = kitsizing.KitDevices(cgg0=2.0, k_tune=1.5, r_end=1000.0, r_um=5000.0, band_margin=1.2)
    lad, _ = kitsizing.design_ladder(0.5, 10e-9, (1e3, 100e3), 4, k)
    good = kitsizing.map_devices(lad, k)
    bad = kitsizing.map_devices(lad, kitsizing.KitDevices(**{**k.__dict__, "cgg0": 2.4}))
    assert [c[2:] for c in good[0]] != [c[2:] for c in bad[0]]
    tot = lambda caps: sum(c[2] * c[3] * c[4] for c in caps)
    assert tot(bad[0]) == pytest.approx(tot(good[0]) / 1.2, rel=0.02)


def test_segment_rules():
    k = kitsizing.KitDevices(cgg0=2.0, k_tune=1.0, r_end=2000.0, r_um=10000.0, band_margin=1.0,
                             res_seg_max=10.0, seg_basis="body", even_segments=True)
    l, n = kitsizing.res_segments(1e6, k)
    assert n % 2 == 0 and l <= 10.0 and n * (k.r_end + k.r_um * l) == pytest.approx(1e6, rel=1e-3)
    with pytest.raises(ValueError, match="too small"):
        kitsizing.res_segments(2500.0, k)
    with pytest.raises(ValueError, match="seg_basis"):
        kitsizing.res_segments(1e6, kitsizing.KitDevices(**{**k.__dict__, "seg_basis": "x"}))
