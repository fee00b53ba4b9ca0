"""Lab 05 grader: the layout of the chopper amplifier `chopper_ia`.

DRC (Magic drc(full) and the kit's KLayout deck), LVS (Magic extraction + netgen with the kit setup
against the xschem netlist of the amplifier from the current sizing; dummies set aside), pins at the
cell edge, taps joined in metal, the guard rings (structure), the input pairs common-centroid with
dummies (geometry), and the post-extraction rows amp_gain_post, amp_offset_post, amp_supply_post
(C-only extraction, the amplifier's own benches at tt 27 C 3.3 V, offset over seeds 1-4).

Run:  pytest labs/05 [--submission FOLDER]   (or LAB_SUBMISSION=FOLDER; default the stub;
      'reference' grades reference/lab05, the course layout).
"""

import klayout.db as db
import pytest

from blocks.amplifier import design
from cpelab import layout_lab as ll
from cpelab.signoff import matching

from blocks.amplifier.signoff import FLOW

PINS = tuple(design.PINS)
ROWS = ("amp_gain_post", "amp_offset_post", "amp_supply_post")   # also in conftest.py (post)


fail = ll.fail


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
    ll.drc_magic(results)


def test_drc_klayout(results):
    ll.drc_klayout(results)


def test_lvs(results):
    ll.lvs(results, f"are all {len(PINS)} pins labelled and connected?", show_dummies=True)


def test_pins_at_edge(gds, gds_problem):
    if gds_problem:
        fail(gds_problem)
    ll.pins_at_edge(gds, FLOW.TOP, PINS)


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
    p = ll.value(post, "post-extraction benches")
    v = p["verdicts"][row]
    if v["ok"] is not True:
        merged = p["ext"].merged
        hint = f" The extracted layout joins pins {merged}." if merged else ""
        fail(f"after extraction (C-only, tt 27 C, 3.3 V): {v['msg']}.{hint}")
