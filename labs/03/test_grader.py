"""Lab 03 grader: DRC (Magic full deck and the kit's KLayout deck), LVS (Magic extraction + netgen,
kit setup, against the xschem netlist of the element from the current sizing) and the structure
check (deep n-well under every gate capacitor; a closed p-tap guard ring around the element), and the
post-extraction figures: every element row of spec/spec.yaml on the C-only extracted netlist at tt 27 C,
hh -40 C and ll 85 C, elem_area from the bounding box (blocks.element.postlayout).

Run:  pytest labs/03 [--submission FOLDER]   (or LAB_SUBMISSION=FOLDER; default the stub;
      'reference' grades blocks/element/layout).
"""
from pathlib import Path

import klayout.db as db
import pytest

from blocks.element.block import FLOW as flow
from cpelab.grading import netgen_details


def fail(msg):
    pytest.fail(msg, pytrace=False)


def _value(r, what):
    if isinstance(r, Exception):
        fail(f"{what} could not run: {r}")
    return r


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
    n = _value(results["magic"], "Magic DRC")
    if n:
        why = (results["work"] / "drc_magic" / "drc_why.txt").read_text()
        fail(f"Magic DRC (drc(full)): {n} errors; by rule:\n{why[:1500]}")


def test_drc_klayout(results):
    n = _value(results["klayout"], "KLayout DRC")
    if n:
        why = (results["work"] / "drc_klayout" / "klayout_drc_summary.txt").read_text()
        fail(f"KLayout DRC (sky130A_mr.drc feol/beol/offgrid): {n} errors; by rule:\n{why[:1500]}")


def test_lvs(results):
    r = _value(results["lvs"], "LVS")
    if not r["pass"]:
        why = []
        if not r["match_unique"]:
            why.append("circuits do not match uniquely")
        if r["property_errors"]:
            why.append("property errors (a device size differs from the sizing)")
        if r["pin_mismatch"]:
            why.append("pin matching failed (is the p-well isolated? are IN RET VB DNW labelled?)")
        if r["blackbox"]:
            why.append("a cell of yours was treated as a black box")
        why += r.get("devices", [])       # totals of W x m per model and L that differ (lvs_exact, exact=False)
        try:
            details = netgen_details(Path(r["report"]).read_text(errors="replace"))
        except OSError:
            details = []
        fail(f"LVS failed: {'; '.join(why)}."
             + (" What differs: " + "; ".join(details) + "." if details else "") + f" Report: {r['report']}")


def test_pins_at_edge(gds):
    from cpelab.signoff.pins import pins_at_edge
    found = pins_at_edge(gds, flow.TOP)
    missing = [p for p in ("IN", "RET", "VB", "DNW") if p not in found]
    if missing:
        fail(f"pins {missing}: each pin needs a pin-purpose shape (met1 68/16, met2 69/16, ...) on drawn "
             f"metal with its label (68/5, 69/5, ...) on it, touching the cell boundary (prBoundary 235/4)")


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
    p = _value(post, "post-extraction benches")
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
