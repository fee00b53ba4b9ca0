"""Lab 03 grader: DRC (Magic full deck and the kit's KLayout deck), LVS (Magic extraction + netgen,
kit setup, against the xschem netlist of the element from the current sizing) and the structure
check (deep n-well under every gate capacitor; a closed p-tap guard ring around the element), and the
post-extraction figures: every element row of spec/spec.yaml on the C-only extracted netlist at tt 27 C,
hh -40 C and ll 85 C, elem_area from the bounding box (blocks.element.postlayout).

Run:  pytest labs/03 [--submission FOLDER]   (or LAB_SUBMISSION=FOLDER; default the stub;
      'reference' grades blocks/element/layout).
"""

import klayout.db as db
import pytest

from blocks.element.block import FLOW as flow
from cpelab import layout_lab as ll


fail = ll.fail


def test_top_cell_and_labels(gds, gds_problem):
    if gds_problem:
        fail(gds_problem)
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except Exception as exc:
        fail(f"the GDS cannot be read: {exc}")
    top = ly.cell(flow.TOP)
    if top is None:
        fail(f"no top cell named {flow.TOP}")
    texts = set()
    for li in ly.layer_indexes():
        for s in top.each_shape(li):
            if s.is_text():
                texts.add(s.text_string)
    missing = [p for p in ("IN", "RET", "VB", "DNW") if p not in texts]
    if missing:
        fail(f"pin labels missing in the top cell: {missing} (label text on li/met1 label layers)")


def test_drc_magic(results):
    ll.drc_magic(results)


def test_drc_klayout(results):
    ll.drc_klayout(results)


def test_lvs(results):
    ll.lvs(results, "is the p-well isolated? are IN RET VB DNW labelled?")


def test_pins_at_edge(gds):
    ll.pins_at_edge(gds, flow.TOP, ("IN", "RET", "VB", "DNW"))


def test_taps_in_metal(gds):
    probs = flow.check_connectivity(gds)
    if probs:
        fail("every tap must reach its net through contacts and metal, not through the substrate or a "
             "well (guard rings and resistor rings: RET; p-well taps: PW; n-taps: DNW): " + "; ".join(probs))


def test_structure(gds, gds_problem):
    if gds_problem:
        fail(f"structure check not run: {gds_problem}")
    probs = flow.check_structure(gds)
    if probs:
        fail("structure check: " + "; ".join(probs))


ELEMENT_ROWS = ("elem_phase", "elem_ca_nominal", "elem_tune_series", "elem_tune_bulk",
                "elem_bulk_current", "elem_area")


@pytest.mark.parametrize("row", ELEMENT_ROWS)
def test_postlayout(post, row):
    """After extraction (C-only PEX, tt 27 C, hh -40 C, ll 85 C) every element row of the spec table
    holds; elem_area is the layout's bounding box."""
    p = ll.value(post, "post-extraction benches")
    v = p["verdicts"][row]
    if v["ok"] is not True:
        merged = p["ext"].merged
        hint = (f" The extracted layout joins pins {merged} (e.g. a bulk shorted to the substrate)."
                if merged else "")
        where = worst_condition(p["meas"], row, v["row"])
        fail(f"after extraction: {v['msg']}{where}.{hint}")


ROW_KEYS = {"elem_phase": ("phmin_s0", "phmax_s0", "phmin_s07", "phmax_s07"), "elem_ca_nominal": ("ca_s0",),
            "elem_tune_series": ("ratio_series",), "elem_tune_bulk": ("ratio_bulk",),
            "elem_bulk_current": ("i_bulk_ua",)}


def worst_condition(meas, rid, row) -> str:
    """' at <corner> <T> C' for the condition farthest outside the row's limits (or '' for elem_area)."""
    keys = ROW_KEYS.get(rid)
    if not keys:
        return ""
    best = None
    for c in meas["corners"]:
        for k in keys:
            v = c.get(k)
            if v is None:
                continue
            miss = max((row.lo - v) if row.lo is not None else float("-inf"),
                       (v - row.hi) if row.hi is not None else float("-inf"))
            if best is None or miss > best[0]:
                best = (miss, c["corner"], c["temp"], k, v)
    if best is None:
        return ""
    bias = {"_s0": ", series bias 0 V", "_s07": ", series bias 0.7 V"}.get(best[3][best[3].rfind("_"):], "")
    return f" (worst at {best[1]} {best[2]} C{bias}: {best[4]:.4g})"
