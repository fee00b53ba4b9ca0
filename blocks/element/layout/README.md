# cpe_element layout (Release 3, issue 8)

Generated, not stored: GDS, .ext, extraction and PEX netlists go to `build/element/layout/`.

| step | command | code |
|---|---|---|
| devices (Magic `gencell`, batch) + placement/wiring (klayout.db) | `make element-layout` | `blocks/element/placement.py`, `flow/magic/gencell.tcl` |
| DRC: Magic `drc(full)` and the kit KLayout deck (feol, beol, offgrid) | `make element-drc` | `flow/magic/drc.tcl`, `cpelab/signoff/drc.py` |
| LVS: Magic extraction (own run) + netgen, kit setup, + device counts and sizes per model | `make element-lvs` | `flow/magic/extract.tcl`, `flow/netgen/lvs.tcl`, `cpelab/signoff/lvs.py` |
| PEX, C only (CI) / R+C (long form), with the post-layout benches | `make element-pex` / `make element-pex-rc` | `flow/magic/pex.tcl`, `cpelab/signoff/pex.py` |
| all of the above (C-only PEX) | `make element-signoff` | `Flow.signoff()` -> `build/element/layout/signoff.txt` |
| proofs (reference passes, planted faults fail) | `pytest tests/test_layout_proof.py tests/test_layout_lab03_proof.py tests/test_layout_proof.py` | `cpelab/signoff/faults.py` |

The cell description the flow reads (top cell, pins, builder, LVS reference, kit devices, structure
rules) is `CELL` in `blocks/element/block.py`.

`build_layout.py` here is the Lab 03 reference submission (`build(out_gds)`).

## Arrangement
- Gate capacitors: multi-finger nfet_g5v0d10v5 devices (L = 20 um, W per finger from the sizing, gate
  contacts on top, each with the generator's p-tap ring: p-well taps, net PW). Rows of 19 fingers;
  the finger sequence C1, C2, C3, C4, Cp, Cp, C4, C3, C2, C1 (each capacitor split into two halves)
  is filled row by row (mirror about the middle row, y), then every row is rearranged mirror-
  symmetric about its own centre (x; largest capacitor outermost, its halves joined in the middle):
  a 2-D common centroid (`placement.row_plan`, `centroid_offsets`):
  `C1x19 | C1x19 | C1x8 C2x4 C1x7 | C2x7 C3x5 C2x7 | C3x6 C4x2 Cpx2 C4x3 C3x6 | C2x8 C3x4 C2x7 |
  C1x9 C2x2 C1x8 | C1x19 | C1x16` (21 devices).  Centroid offsets from the array centre (finger
  pitches x, rows y; counted from the plan, rows taken as centred): C1 (-0.03, -0.08), C2 (0.03,
  -0.09), C3 (0.10, -0.05), C4 (0.20, 0.00), Cp (-0.50, 0.00).  The former mirror-only plan had C4
  at +2.0 and Cp at -7.5 pitches (~150 um); tests/test_element_layout_issue8.py uses it as the
  planted fault (tolerance 1 pitch, 0.5 row).
  The fingers per row are chosen from the sizing for the smallest bounding box.
- One isolated p-well: deep n-well under the whole array, n-well ring on its edge with an n-tap ring
  (DNW), hvi over the region.
- Wiring: met1 gate bar and source/drain bar per device, met1 stubs in every finger to met2 lines over
  each row; gate lines run right to one met1 trunk per net (g1..g4, IN), RET lines run left onto the
  guard ring's met1.
- Resistors: one generator cell per resistor (nx = nseg series segments, joints in met1): R1..R3 and
  Rp in res_xhigh_po_0p35 with segments of 20-40 um, R4 and the bulk limiter Rlim in
  res_xhigh_po_1p41 (R4 in 0.35 um would be one 3.9 um segment, ~11 squares: contact heads, etch
  bias and head transitions are a fixed amount per end, so they would weigh ~4x more than in a
  1.41 um segment 19.5 um long; same sheet and tc, so R4 still tracks the ladder).  Stacked in a
  column right of the trunks, on the substrate (body RET), Rlim on top; 40 um segments keep the
  column within the array's height.  Every resistor's own p-tap ring is strapped in met1 to the
  outer ring; Rp's RET end lands on its ring.
- p-tap guard ring with met1 (RET) around everything.
- Bulk: the device rings (p-well taps, net PW, label `PW` on li) are joined by li jumpers; one met2
  line from the top row's last ring to a PW trunk (met1); Rlim from the PW trunk to the VB pin.
- Pins (pin-purpose shapes with labels, on the cell boundary): IN (met2 over the guard ring, top
  edge, from the IN trunk), VB (met2, top edge, from Rlim), DNW (met2, left edge, from met1 on the
  n-tap ring), RET (met1, bottom edge, the guard ring).
- Connectivity through conductors: `python -m cpelab.signoff element connect` (the shared
  `cpelab.signoff.connect`; one check, the element-only `blocks/element/metal.py` is removed): every
  net joined by li/metal alone, DNW reaching the n-tap, RET a p-tap on the substrate, no pin on a
  floating island.  Element planted faults (`blocks.element.layout_faults`, proven in
  `tests/test_element_layout_issue8.py`): straps removed; the ring's metal cut beside the RET pin with
  the tap kept.  Pins: `cpelab.signoff.pins.pins_at_edge`.
- Not done yet (issue 8 section 2): dummy fingers at the array edges and dummy resistor segments,
  and interdigitated resistor segments (the resistors are still one stacked column, R1..R4, Rp,
  Rlim).  Contact heads per segment (kit model card: 188.2/(weff+1.41) Ohm per end): 224 Ohm per
  0.35 um segment, 136 Ohm per 1.41 um segment, i.e. 0.09 % of a R1 segment, 0.11 % R2, 0.15 % R3,
  0.47 % R4, 0.08 % Rp, 1.7 % Rlim.
- LVS matching: the kit netgen setup merges parallel MOSFETs adding W (nf ignored) and series
  resistors adding L, so the multi-finger devices and segment cells compare with the schematic's
  `W = w, nf = 1, m = nf` units and series segments.  netgen alone still says "match uniquely" with
  one C1 finger deleted (tests/test_layout_proof.py), so the flow also compares the number of
  fingers per (model, W per finger, L) and the W x m totals of both netlists itself.

## Measured (current sizing, 190 fingers, 74 693 um^2 of gate)
- Bounding box 422.79 x 236.20 um = 0.09986 mm^2 (limit elem_area <= 0.1 mm^2: 0.14 % margin).
- DRC: Magic drc(full) 0 errors; KLayout sky130A_mr.drc (feol, beol, offgrid) 0 errors.
  Density and fill are checks of a finished tile (after fill), not of this block: not run.
- LVS: "Circuits match uniquely", pins matched, no property errors, against the xschem netlist of the
  schematic (both the committed one and one drawn from the current sizing).
- PEX: C-only 7.5 s (Magic run), R+C 168 s (Magic run; resistance meshed on the signal nets only,
  IN, gate nodes and resistor joints; RET/VB/DNW planes left lumped, as meshing them took > 20 min).
- Impedance bench (zac.spice, tt 27 C), element from schematic / C-only PEX / R+C PEX:
  Ca = 10.000 / 10.155 / 10.132 nF/s^0.5; in-band phase -47.11..-42.51 / -47.18..-42.57 /
  -47.33..-42.70 deg.
- Wall times (8-core host): build 1.4 s, Magic DRC 22 s, KLayout DRC 19 s, LVS 7 s. The two proof test
  files: 4 min 8 s pinned to 2 cores.
