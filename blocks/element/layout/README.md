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
  contacts on top, each with the generator's p-tap ring: p-well taps, net PW). The fingers per row
  are chosen from the sizing for the smallest bounding box (with the dummies: 24, 7 rows, all full).
  The finger sequence C1, C2, C3, C4, Cp, Cp, C4, C3, C2, C1 (each capacitor split into two halves)
  is filled row by row (mirror about the middle row, y), then every row is rearranged mirror-
  symmetric about its own centre (x; largest capacitor outermost, its halves joined in the middle):
  a 2-D common centroid (`placement.row_plan`, `centroid_offsets`):
  `C1x24 | C1x24 | C1x3 C2x9 C3x1 C2x9 C1x2 | C3x9 C4x2 Cpx2 C4x3 C3x8 | C1x2 C2x8 C3x3 C2x9 C1x2 |
  C1x24 | C1x24` (19 devices).  Centroid offsets from the array centre (finger pitches x, rows y):
  C1 (-0.09, -0.01), C2 (0.30, -0.03), C3 (-0.21, 0.10), C4 (0.70, 0.00), Cp (0.00, 0.00).  The
  former mirror-only plan is the planted fault in tests/test_element_layout_issue8.py (tolerance
  1 pitch, 0.5 row).
- Capacitor dummies (`placement.dummy_plan`, `dummy_cells`): a one-finger device (W of the row's end
  finger, L = 1 um) at both ends of every row, and a row of 24 fingers (L = 20 um, W = 0.42 um) below
  and above the array.  Gate, source/drain and ring of each dummy are joined in met1 and tied to its
  own p-tap ring (PW); the rings join the array's li jumpers like every other device.  Why these
  sizes and this tie: `blocks/element/README.md`, item 8.
- One isolated p-well: deep n-well under the whole array (dummies included), n-well ring on its edge
  with an n-tap ring (DNW), hvi over the region.
- Wiring: met1 gate bar and source/drain bar per device, met1 stubs in every finger to met2 lines over
  each row; gate lines run right to one met1 trunk per net (g1..g4, IN), RET lines run left onto the
  guard ring's met1.
- Resistors: one interdigitated array right of the trunks (`blocks/element/resarray.py`): single
  res_xhigh_po_0p35 segment cells (kit generator, no ring) at the generator's 0.83 um pitch in 4 rows
  of 10 slots plus a dummy at both ends, each centred on its row's middle line; one psdm and one urpm
  box over the array (per-cell boxes would leave 0.26 um gaps).  Series joints and terminals run in
  the channels between rows: met1 stubs from the contact heads (pads of the row below left of the
  centre line, of the row above right of it, so two stubs of a column never meet), met2 tracks (one
  per net and channel, packed by interval), via1 where a stub meets its track.  Terminal tracks
  (IN, g1..g4) leave to the left onto their met1 trunks, the array's channels moved up so those
  tracks pass between the capacitor rows' gate lines; RET tracks end on the array ring's right side
  (met1), which is strapped to the outer ring.  The end dummies are tied to the ring in li.  The
  bulk limiter Rlim (res_xhigh_po_1p41, its own generator cell and ring) sits above the array.
- p-tap guard ring with met1 (RET) around everything.
- Bulk: the device rings (p-well taps, net PW, label `PW` on li) are joined by li jumpers; one met2
  line from the top row's right-end dummy ring to a PW trunk (met1); Rlim from the PW trunk to the VB
  pin.
- Pins (pin-purpose shapes with labels, on the cell boundary): IN (met2 over the guard ring, top
  edge, from the IN trunk), VB (met2, top edge, from Rlim), DNW (met2, left edge, from met1 on the
  n-tap ring), RET (met1, bottom edge, the guard ring).
- Connectivity through conductors: `python -m cpelab.signoff element connect` (the shared
  `cpelab.signoff.connect`): every net joined by li/metal alone, DNW reaching the n-tap, RET a p-tap
  on the substrate, no pin on a floating island.  Element planted faults (`blocks.element.layout_faults`,
  proven in `tests/test_element_layout_issue8.py`): straps removed; the ring's metal cut beside the
  RET pin with the tap kept.  Pins: `cpelab.signoff.pins.pins_at_edge`.
- LVS matching: the kit netgen setup merges parallel MOSFETs adding W (nf ignored) and series
  resistors adding L, so the multi-finger devices and segment cells compare with the schematic's
  `W = w, nf = 1, m = nf` units and series segments.  netgen alone still says "match uniquely" with
  one C1 finger deleted (tests/test_layout_proof.py), so the flow also compares the number of
  fingers per (model, W per finger, L) and the W x m totals of both netlists itself.

## Measured (issue 8 layout: dummies, interdigitated resistors)
- Bounding box 541.34 x 174.06 um = 0.09423 mm^2 (issue-8 target 0.095 mm^2, limit 0.1 mm^2).
- DRC: Magic drc(full) 0 errors; KLayout sky130A_mr.drc (feol, beol, offgrid) 0/0/0.
  Density and fill are checks of a finished tile (after fill), not of this block: not run.
- LVS: "Circuits match uniquely", pins matched, no property errors, exact device counts and sizes:
  nfet_g5v0d10v5 230/230, res_xhigh_po_0p35 48/48, res_xhigh_po_1p41 1/1.
- Structure (n-well ring, n-tap and contacts, gates over the deep n-well, closed p-tap guard ring) and
  connectivity: pass.
- Post-layout rows: `blocks/element/README.md` item 9 and the long-form datasheet.
