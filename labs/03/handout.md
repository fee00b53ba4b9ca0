# Lab 03 - The element's layout

## What you build
The layout of `cpe_element` (the schematic of Lab 02) on SKY130: a GDS with top cell `cpe_element`,
made by a Python script `build_layout.py` with a function `build(out_gds)` that writes the GDS.

Rules of the house:
- every device comes from Magic's sky130 generators (`magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 ...`,
  `... sky130_fd_pr__res_xhigh_po_0p35 ...`, `... res_xhigh_po_1p41 ...`) run in batch Magic; no cell
  copied from a kit library;
- placement, wells, rings and wiring are drawn with the `klayout.db` Python module;
- sizes come from `blocks.element.sizing.element_sizing()` (the layout must follow a sizing change;
  `blocks.element.placement.device_list()` shows one way to turn the sizing into generator calls).

What the layout must hold:
- Rp (segments in series, IN to RET), R1..R4 (IN to gate node gk; R4 is parallel res_xhigh_po_0p35
  segments), each resistor on the substrate (its body is RET), outside the deep n-well;
- the dummies the element's schematic carries (LVS compares against it): capacitor dummies with gate,
  source/drain and body on PW, and resistor dummies with both ends and body on RET, of the sizes and
  number `blocks.element.placement.dummy_plan()` and `blocks.element.resarray.plan()` give (the
  totals of W x m per model and L must match, so they must be drawn);
- the bulk current limiter Rlim (res_xhigh_po_1p41, VB pin to the p-well net PW), on the substrate;
- the gate capacitors C1..C4 (gate gk) and Cp (gate IN), drain = source = RET, in ONE isolated
  p-well (body PW) over deep n-well (64/18) with an n-well ring (64/20) and n-taps (net DNW), and
  p-well taps on PW; a label `PW` (text on li 67/5 or met1 68/5) on the p-well taps' metal;
- a p-tap guard ring (RET) that encloses the whole element;
- every net joined in metal: each tap (the guard ring, every resistor's own ring, the p-well taps,
  the n-taps) reaches its net through contacts and li/metal, never only through the substrate or a
  well (LVS cannot see this: the extraction merges every p-tap outside the deep n-well into one
  substrate node);
- pins IN, RET, VB, DNW as pin-purpose shapes (met1 68/16, met2 69/16 or higher) on drawn metal,
  each with its label (68/5, 69/5, ...) on it and touching the cell boundary (prBoundary 235/4), so
  a top level can wire to them.  A pin may cross the guard ring on a metal the ring does not use;
  the structure check accepts metal outside the ring only under a pin shape.  With pin shapes
  present, other labels (such as PW) stay internal net names.

The stub in `labs/03/stub/build_layout.py` generates every device and drops them side by side:
nothing is wired. Copy the folder and finish it.

Before you draw, answer in your report:
1. The kit's netgen setup merges parallel MOSFETs (adding W, ignoring nf) and series resistors
   (adding L). What does that let you choose freely in how you split C1 into devices and R1 into
   segments, and what must still match the schematic?
2. Where does the bulk of a gate capacitor go if you forget the deep n-well? What does LVS report?
3. Why does a common-centroid (or at least a symmetric) arrangement of the capacitor fingers matter
   for a ladder whose phase depends on the ratios of C1..C4?
4. The specification limits the element to 0.1 mm^2 (bounding box, guard ring included; the course
   aims at 0.095). The gate area alone is about 0.066 mm^2: list where the rest of your area goes.

## How it is graded
`pytest labs/03 --submission FOLDER` (or `LAB_SUBMISSION=FOLDER pytest labs/03`; `reference` grades
the course layout, the default is the stub). FOLDER holds `build_layout.py` with `build(out_gds)`
(or a ready `cpe_element.gds`). `build()` runs in a sandbox, not in the grader: a separate process
with its own temporary folder, no network, an unprivileged user, 300 s of wall time and 4 GB of
memory; it sees the system, the kit, Python with klayout, Magic and the course repository
(read-only).  The grader takes only the GDS it wrote.  Before any tool runs, a GDS that is empty,
unreadable, larger than 50 MB, holds more than 2 million shapes or has no cell `cpe_element` fails
every check with that reason.  Each step has a time limit (900 s; 1800 s for the lab).  The grader:

1. reads the GDS: top cell `cpe_element` with the four pin labels; pins as pin shapes at the cell
   edge (`test_pins_at_edge`); every tap joined to its net in metal (`test_taps_in_metal`,
   `cpelab.signoff.connect`);
2. DRC with Magic's full deck (`drc(full)`): zero errors;
3. DRC with the kit's KLayout deck (`sky130A_mr.drc`, feol + beol + offgrid): zero errors;
4. LVS: Magic extraction, then netgen with the kit setup against the xschem netlist of the element
   (drawn from the current sizing): "Circuits match uniquely", pins matched, no property errors; a
   failure names the nets and devices that differ (property, both values);
5. structure check: deep n-well under every gate capacitor's gate, and a closed p-tap ring that
   encloses everything else;
6. after extraction: your layout is extracted by Magic (C-only parasitics, `blocks.element.postlayout`)
   and the element benches of Lab 02 run on the extracted netlist at tt 27 C, hh -40 C and ll 85 C;
   every element row of `spec/spec.yaml` (phase, Ca, series and bulk tuning ratios, bulk current)
   must hold (a failure names the corner, temperature and bias of the worst value), and `elem_area` (bounding box of the top cell, guard ring included) must be within
   0.1 mm^2. A layout whose p-well is shorted to the substrate extracts with VB and RET as one net;
   the bench then sees that short, and the bulk tuning ratio is 1.

No rule is waived. Density and fill are checks of a finished tile, not of this block: they are not
run here. Each failure message names the check and, for DRC, the rules that fired and their counts.
Reports are kept under `build/lab03/<hash>/`.

## Useful commands
    make element-layout               # the course layout -> build/element/layout/cpe_element.gds
    python -m cpelab.signoff element drc --gds my.gds
    python -m cpelab.signoff element lvs --gds my.gds
    python -m cpelab.signoff element structure --gds my.gds
    python -m blocks.element.postlayout --gds my.gds   # post-extraction figures, judged
