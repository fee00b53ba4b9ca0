"""LVS checks exact device counts and sizes per model (cpelab.signoff.lvs.compare_devices), not only
netgen's verdict.  Planted in COPIES of the reference layout's extracted netlist:
  - one finger of the largest parallel gate capacitor (C1) deleted;
  - every finger of one capacitor (C4) 0.15 um narrower;
  - one resistor segment 1 um longer and another 1 um shorter (totals equal, sizes not).
Each must fail the flow's LVS verdict with a message naming the model; what netgen alone said is
written to build/element/layout/lvs_device_faults.txt for the record."""
import re
from collections import Counter

import pytest

from blocks.element.block import FLOW as flow
from blocks.element.block import KIT_DEVICES
from cpelab.signoff import lvs
from cpelab.spice import BUILD

NFET, RES = KIT_DEVICES


@pytest.fixture(scope="module")
def ref(tmp_path_factory):
    d = tmp_path_factory.mktemp("lvs_devices")
    gds = flow.build_into(d / "cpe_element.gds")
    sch = flow.schematic_netlist("sizing")
    r = flow.run_lvs(gds, sch, d / "lvs")
    return {"dir": d, "sch": sch, "lay": r["layout_netlist"], "lvs": r}


def _netgen(ref, name, text):
    d = ref["dir"] / name
    d.mkdir()
    lay = d / "cpe_element.spice"
    lay.write_text(text)
    return lvs.netgen_lvs(lay, ref["sch"], flow.TOP, d, KIT_DEVICES)


def _fets(text):
    return [ln for ln in text.splitlines() if ln.startswith("X") and NFET in ln]


def test_reference_counts_and_sizes_equal(ref):
    r = ref["lvs"]
    assert r["pass"] and r["netgen_pass"] and r["devices"] == []
    s = lvs.summarize(lvs.device_table(ref["lay"], flow.TOP, KIT_DEVICES))
    t = lvs.summarize(lvs.device_table(ref["sch"], flow.TOP, KIT_DEVICES))
    assert s[NFET.lower()]["count"] == t[NFET.lower()]["count"] > 100
    assert s[RES.lower()]["sizes"] == t[RES.lower()]["sizes"]


def test_missing_finger_fails(ref):
    text = ref["lay"].read_text()
    gate = Counter(ln.split()[2] for ln in _fets(text)).most_common(1)[0][0]      # C1's gate net
    victim = next(ln for ln in _fets(text) if ln.split()[2] == gate)
    r = _netgen(ref, "missing_finger", text.replace(victim + "\n", "", 1))
    _record("one C1 finger deleted", r)
    assert not r["pass"]
    assert any("devices (fingers x m)" in p and NFET in p for p in r["devices"]), r["devices"]
    assert any("total W x m" in p for p in r["devices"])


def test_narrow_fingers_fail(ref):
    text = ref["lay"].read_text()
    widths = Counter(re.search(r"\bw=([\d.]+)", ln).group(1) for ln in _fets(text))
    w = min(widths, key=float)                                              # C4's finger width
    new = f"{float(w) - 0.15:.2f}"
    planted = "\n".join(ln.replace(f" w={w} ", f" w={new} ") if ln.startswith("X") and NFET in ln else ln
                        for ln in text.splitlines()) + "\n"
    assert planted != text
    r = _netgen(ref, "narrow_fingers", planted)
    _record(f"every w={w} finger 0.15 um narrower", r)
    assert not r["pass"]
    assert any(f"W={float(new):g}" in p for p in r["devices"]), r["devices"]


def test_resistor_segment_sizes_fail(ref):
    text = ref["lay"].read_text()
    lines = [ln for ln in text.splitlines() if ln.startswith("X") and RES in ln]
    ls = Counter(re.search(r"\bl=([\d.]+)", ln).group(1) for ln in lines)
    l0 = next(v for v, n in ls.items() if n >= 2)                         # two segments of one resistor
    a, b = [ln for ln in lines if f" l={l0}" in ln][:2]
    planted = text.replace(a, a.replace(f"l={l0}", f"l={float(l0) + 1:.2f}"), 1)
    planted = planted.replace(b, b.replace(f"l={l0}", f"l={float(l0) - 1:.2f}"), 1)
    r = _netgen(ref, "resistor_segments", planted)
    _record("two resistor segments +1/-1 um (total L equal)", r)
    assert not r["pass"]
    assert any(RES in p and "L=" in p for p in r["devices"]), r["devices"]
    # the exact check is what catches this one: with exact=False (totals only) it passes the totals
    assert lvs.compare_devices(r["layout_netlist"], ref["sch"], flow.TOP, KIT_DEVICES, exact=False) == []


def _record(what, r):
    out = BUILD / "element/layout/lvs_device_faults.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("a") as f:
        f.write(f"{what}: netgen {'match' if r['netgen_pass'] else 'no match'} "
                f"(unique {r['match_unique']}, property errors {r['property_errors']}); "
                f"device check: {r['devices']}\n")
