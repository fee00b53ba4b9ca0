"""Issue 8, section 2: the element's layout as a top level would use it.

- every net connected through contacts and metal alone: the shared check (cpelab.signoff.connect,
  FLOW.check_connectivity) on the reference, and the element's own planted faults
  (blocks.element.layout_faults) that it catches and LVS cannot (the substrate joins them);
- pins: a pin-purpose shape (xx/16) with its label for each of IN RET VB DNW, on met1 or met2,
  touching the cell boundary; a planted fault (a pin moved inside) fails;
- the bulk limiter drawn in res_xhigh_po_1p41, R4 as parallel 0p35 segments; area within the 0.095 mm^2
  design target.
"""
import klayout.db as db
import pytest

from blocks.element import layout_faults
from blocks.element.block import FLOW as flow
from blocks.element.placement import PINS, TOP
from blocks.element.sizing import element_sizing
from cpelab.signoff.layers import SKY130 as L

AREA_TARGET = 0.095     # mm^2, issue 8 design target (spec limit 0.1 stays)
from cpelab.signoff.pins import PIN_LAYERS
from cpelab.signoff.pins import pins_at_edge as _pins_at_edge


def pins_at_edge(gds):
    return _pins_at_edge(gds, TOP)


@pytest.fixture(scope="module")
def ref_gds():
    return flow.build_layout()


def test_every_net_connected_in_metal(ref_gds):
    assert flow.check_connectivity(ref_gds) == []


@pytest.mark.parametrize("fault", sorted(layout_faults.FAULTS))
def test_element_faults_fail_shared_connectivity(ref_gds, tmp_path, fault):
    bad = layout_faults.FAULTS[fault](ref_gds, tmp_path / f"{fault}.gds")
    probs = flow.check_connectivity(bad)
    assert probs and any(p.startswith("net RET:") and "joined only through well/substrate" in p
                         for p in probs), probs


def test_element_only_metal_check_removed():
    import importlib.util
    assert importlib.util.find_spec("blocks.element.metal") is None, \
        "one connectivity check: cpelab.signoff.connect (the element-only copy is gone)"


def test_pins_on_pin_layers_at_the_edge(ref_gds, tmp_path):
    found = pins_at_edge(ref_gds)
    assert set(found) == set(PINS), found
    # planted: the IN pin shape and label pulled 5 um inside the boundary
    ly = db.Layout()
    ly.read(str(ref_gds))
    top = ly.cell(TOP)
    metal_name = found["IN"]
    for key in PIN_LAYERS[metal_name]:
        li = ly.layer(*L[key])
        for s in list(top.shapes(li).each()):
            if s.is_text() and s.text.string != "IN":
                continue
            s.transform(db.Trans(0, -5000)) if (s.is_text() or s.bbox().height() > 0) else None
    bad = tmp_path / "pin_inside.gds"
    ly.write(str(bad))
    assert "IN" not in pins_at_edge(bad)


def test_limiter_drawn_wide_r4_parallel_and_area_target(ref_gds):
    s = element_sizing()
    assert s.lim is not None and s.lim.model == "res_xhigh_po_1p41"
    assert all(r.model == "res_xhigh_po_0p35" for r in s.res), "ladder resistors: one device, interdigitated"
    r4 = next(r for r in s.res if r.name == "R4")
    assert r4.npar > 1 and r4.nseg == 1, "R4: parallel segments of the common length"
    assert all(r.l >= 10.0 for r in s.res), "every segment long against its contact ends"
    ly = db.Layout()
    ly.read(str(ref_gds))
    names = {c.name for c in ly.each_cell()}
    assert "dev_Rlim" in names
    area = flow.bbox_area_mm2(ref_gds)
    assert area <= AREA_TARGET, f"{area:.4f} mm^2"


# 2-D common centroid (issue 8, section 2): every capacitor's finger centroid within one finger
# pitch (x) and half a row (y) of the array centre; the former mirror-only plan (rows mirrored about
# the middle row, each row filled left to right) is the planted fault: Cp sits 7.5 pitches off.
CENTROID_TOL = (1.0, 0.5)     # (finger pitches, rows)


def _off(rows):
    from blocks.element.placement import centroid_offsets
    return {n: d for n, d in centroid_offsets(rows).items()
            if abs(d[0]) > CENTROID_TOL[0] or abs(d[1]) > CENTROID_TOL[1]}


def test_capacitors_common_centroid():
    from blocks.element.placement import row_plan
    s = element_sizing()
    rows, _ = row_plan(s)
    assert _off(rows) == {}, _off(rows)
    # each capacitor split between both halves of the array, left and right (C1 also in its own rows)
    for c in s.caps:
        if c.nf >= 2:
            assert any(n == c.name for r in rows for n, _ in r[:len(r) // 2 + 1]), c.name
    rows_old, _ = row_plan(s, centred=False)
    assert "Cp" in _off(rows_old), "planted fault (mirror-only plan) not caught"


def test_centroid_check_sees_a_shifted_row():
    from blocks.element.placement import row_plan
    rows, _ = row_plan(element_sizing())
    mid = len(rows) // 2
    bad = [list(r) for r in rows]
    bad[mid] = sorted(bad[mid], key=lambda r: r[0])      # the middle row regrouped one run per cap
    assert _off(bad), "a regrouped middle row must move a small capacitor's centroid"


def _label_sides(gds):
    """{pin: (edge nearest its label, edges its pin shape touches)} of the element's four pins."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP)
    bb = top.bbox()
    out = {}
    for metal in ("met1", "met2"):
        pin_l, lbl_l = ly.layer(*L[{"met1": "m1_pin", "met2": "m2_pin"}[metal]]), ly.layer(*L[{"met1": "m1_lbl", "met2": "m2_lbl"}[metal]])
        for t in top.shapes(lbl_l).each():
            if not t.is_text() or t.text.string not in PINS:
                continue
            x, y = t.text.x, t.text.y
            d = {"left": x - bb.left, "right": bb.right - x, "bottom": y - bb.bottom, "top": bb.top - y}
            pb = next(s.bbox() for s in top.shapes(pin_l).each() if s.bbox().contains(db.Point(x, y)))
            touch = {k for k, v in {"left": pb.left == bb.left, "right": pb.right == bb.right,
                                     "bottom": pb.bottom == bb.bottom, "top": pb.top == bb.top}.items() if v}
            out[t.text.string] = (min(d, key=d.get), touch)
    return out


def test_pin_labels_nearest_the_edge_their_pin_touches(ref_gds, tmp_path):
    """A top level (the filter) reads a pin's side from its label: the label must be nearest the edge
    its pin shape touches.  Planted: the VB pin shape (and label) stretched 30 um down its line."""
    sides = _label_sides(ref_gds)
    assert set(sides) == set(PINS)
    assert all(near in touch for near, touch in sides.values()), sides
    ly = db.Layout()
    ly.read(str(ref_gds))
    top = ly.cell(TOP)
    pin_l, lbl_l = ly.layer(*L["m2_pin"]), ly.layer(*L["m2_lbl"])
    t = next(s for s in top.shapes(lbl_l).each() if s.is_text() and s.text.string == "VB")
    p = next(s for s in top.shapes(pin_l).each() if s.bbox().contains(db.Point(t.text.x, t.text.y)))
    b = p.bbox()
    p.box = db.Box(b.left, b.top - 31000, b.right, b.top)
    t.text = db.Text("VB", db.Trans(t.text.x, b.top - 15500))
    bad = tmp_path / "vb_long.gds"
    ly.write(str(bad))
    near, touch = _label_sides(bad)["VB"]
    assert near not in touch
