"""Lab 05 grader: the layout of the chopper amplifier `chopper_ia`.

DRC (Magic drc(full) and the kit's KLayout deck), LVS (Magic extraction + netgen with the kit setup
against the xschem netlist of the amplifier from the current sizing; dummies set aside), pins at the
cell edge, taps joined in metal, the guard rings (structure), the input pairs common-centroid with
dummies (geometry), and the post-extraction rows amp_gain_post, amp_offset_post, amp_supply_post
(C-only extraction, the amplifier's own benches at tt 27 C 3.3 V, offset over seeds 1-4).

Run:  pytest labs/05 [--submission FOLDER]   (or LAB_SUBMISSION=FOLDER; default the stub;
      'reference' grades reference/lab05, the course layout).
"""
from pathlib import Path

import klayout.db as db
import pytest

from blocks.amplifier import design
from cpelab.grading import netgen_details
from cpelab.signoff import matching

from blocks.amplifier.signoff import FLOW

PINS = tuple(design.PINS)
ROWS = ("amp_gain_post", "amp_offset_post", "amp_supply_post")   # also in conftest.py (post)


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
    ly.read(str(gds))
    top = ly.cell(FLOW.TOP)
    texts = {s.text_string for li in ly.layer_indexes() for s in top.each_shape(li) if s.is_text()}
    missing = [p for p in PINS if p not in texts]
    if missing:
        fail(f"pin labels missing in the top cell {FLOW.TOP}: {missing}")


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
            why.append(f"pin matching failed (are all {len(PINS)} pins labelled and connected?)")
        if r["blackbox"]:
            why.append("a cell of yours was treated as a black box")
        why += r.get("devices", [])       # totals of W x m per model and L that differ (exact=False)
        try:
            details = netgen_details(Path(r["report"]).read_text(errors="replace"))
        except OSError:
            details = []
        fail(f"LVS failed: {'; '.join(why)}."
             + (" What differs: " + "; ".join(details) + "." if details else "")
             + f" Dummies set aside (every terminal on AVDD or AVSS): {r.get('dummies')}. Report: {r['report']}")


def test_pins_at_edge(gds, gds_problem):
    if gds_problem:
        fail(gds_problem)
    from cpelab.signoff.pins import pins_at_edge
    found = pins_at_edge(gds, FLOW.TOP)
    missing = [p for p in PINS if p not in found]
    if missing:
        fail(f"pins {missing}: each pin needs a pin-purpose shape (met1 68/16, met2 69/16, ...) on drawn "
             f"metal with its label (68/5, 69/5, ...) on it, touching the cell boundary (prBoundary 235/4)")


def test_taps_in_metal(gds, gds_problem):
    if gds_problem:
        fail(gds_problem)
    probs = FLOW.check_connectivity(gds)
    if probs:
        fail("every tap must reach its net through contacts and metal, not through the substrate or a "
             "well (guard rings, device rings and resistor rings: AVSS or AVDD): " + "; ".join(probs))


def test_structure(gds, gds_problem):
    if gds_problem:
        fail(f"structure check not run: {gds_problem}")
    probs = FLOW.check_structure(gds)
    if probs:
        fail("structure check (guard rings): " + "; ".join(probs))


def test_common_centroid(gds, gds_problem):
    """Both op-amps' input pairs (pfet, W x L = w_in x l_in per device): gate centroids coincide,
    a dummy gate beyond each end of the pair's row (cpelab.signoff.matching)."""
    if gds_problem:
        fail(gds_problem)
    s = design.Sizes()
    probs = matching.check(gds, FLOW.TOP, s.w_in * s.l_in, n_pairs=2, kind="pfet", dummy_um=10.0)
    if probs:
        fail("input pairs: " + "; ".join(probs))


@pytest.mark.parametrize("row", ROWS)
def test_postlayout(post, row):
    """After C-only extraction, the amplifier's benches at tt 27 C 3.3 V (1 kOhm source, ideal
    clocks): the row holds."""
    p = _value(post, "post-extraction benches")
    v = p["verdicts"][row]
    if v["ok"] is not True:
        merged = p["ext"].merged
        hint = f" The extracted layout joins pins {merged}." if merged else ""
        fail(f"after extraction (C-only, tt 27 C, 3.3 V): {v['msg']}.{hint}")
