# chopper_ia layout (issue 12, first part)

| file | what |
|---|---|
| `../placement.py` | the layout script: `units()` (schematic devices -> generated cells), `rows()` (placement plan), `place()` (placement, router, rings, pins), `build(out_gds)`; `python -m blocks.amplifier.placement [--png]` |
| `../signoff.py` | `CELL` / `FLOW` for the shared sign-off flow (`cpelab.signoff`), the dummy filter for LVS, the planted faults `FAULTS`; `python -m blocks.amplifier.signoff {build,drc,lvs,structure,pex,signoff}` |
| `../postlayout.py` | the amplifier's own benches on the extracted netlist, pre/post side by side; rows `amp_*_post`, `amp_area` |
| `chopper_ia_layout.png` | picture of the layout (`python -m blocks.amplifier.placement --png`) |
| `../postlayout.md` | long-form post-layout figures (`make amplifier-postlayout-long`) |
| `tests/test_amp_layout_proof.py` | reference sign-off, planted faults, post-layout rows (CI form) |

Make: `amplifier-layout`, `-drc`, `-lvs`, `-signoff`, `-pex` (CI-form post-layout rows), `-pex-rc`,
`amplifier-structure`, `amplifier-postlayout-long`, `amplifier-layout-png` (mk/amplifier-layout.mk).  GDS, extraction and runs go to
`build/amplifier/` only.

## From the schematic to cells
`placement.units()` reads `design.devices(Sizes())`, the list the schematic is generated from, so a
size or device change flows into the layout (test `test_units_follow_a_size_change`):
- FETs (g5v0d10v5): W x mult kept exactly, split into nf fingers of at most 25 um; one generated
  cell (`magic::gencell`, guard ring on, gate contacts on top only) per device.
- Input pair M1/M2 of each op-amp: two halves each (4 fingers of 25/4), for a common-centroid row.
- res_xhigh_po_0p35: one generated unit (nx 1, its own p-tap ring) per schematic segment.
- cap_mim_m3_1: one cell per capacitor (70 x 70 and 32 x 32 um; the generator's 30 um default
  maximum is raised per cell: the model takes any size).
- Dummies (no schematic device): 4 pfets (one 25/4 finger each) beside the pairs, all terminals on
  AVDD; 2 gain-resistor units at the ends of the gain array, both ends and body on AVSS.
133 schematic devices -> 143 cells.

## Placement (rows, bottom to top)
1. MIM capacitors: A_CM, CFP, CFN, B_CM.
2. nfet sinks M3/M4 of A and B (mirrored) around the bias nfets MB1/MB2/MB6.
3. nfet cascodes M5/M6 and second-stage M11 of A and B (mirrored) around MB5.
4. pfets: tail M0, cascodes M9/M10, mirror M7/M8, load M12 of A and B (mirrored) around MB3/MB4/MB7;
   one n-well over each run of neighbouring pfets.
5. Input pairs: `DP A_M1a A_M2a A_M2b A_M1b DP | DP B_M1a B_M2a B_M2b B_M1b DP` (ABBA: each
   device's centroid at the centre of its group; dummies at both ends).
6. Choppers CH1, CH2, CH3 of A then of B (mirrored); inside each chopper the order
   `s1n s1p x1n x1p | x2p x2n s2p s2n` is mirror-symmetric, so both halves of each switch pair see
   the same neighbours.
7. Gain array: `A_RZ x4, DR, [R2P and Rg units alternating], [Rg and R2N units alternating, mirrored], DR, B_RZ x4`:
   R2P and R2N are mirror images about the centre, Rg's 18 units are spread over both halves
   (interdigitated), one dummy unit at each end of the matched array.

## Wiring: one scheme for every cell
Every terminal (each S/D strip, each finger's gate strip, the device's bulk ring, each resistor
end, each MIM plate) drops a met2 stub (met4 for the MIM plates) straight down into the routing
channel under its row; each net has a met3 track in that channel (left-edge packing, 6-34 tracks
per channel) with via2/via3 where its stubs meet it.  Nets that appear in more than one channel, and
the 15 pins, have a met2 spine column left of the rows joining their tracks.  Stubs of one device
are checked to be >= 0.48 um apart (the one-finger switches move their S/D vias out, away from
the gate's).  The spine columns of the pins run up out of the rings to the cell's top edge and end
in met2 pin shapes (69/16) with labels (69/5).

Rings: a p-tap guard ring (tap + psdm, li and met1, AVSS, joined to the AVSS spine through via1)
around everything, and outside it an n-tap ring on an n-well ring (AVDD): the field's double ring
for an analog block beside logic (the n-well ring collects electrons injected into the substrate
outside, the p-tap ring holds the local substrate).  One hvi region over the whole cell (every
device is 5 V).  Every device also keeps its generator's own tap ring (p-tap for nfets and
resistors, n-tap in its n-well for pfets), which is its bulk connection.

## Sign-off (shared flow, cpelab.signoff)
- DRC: Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid): 0 and 0.
- LVS: Magic extraction + netgen (kit setup): "Circuits match uniquely", pins matched, no property
  errors; then the flow's device comparison per model and L (total W x m for FETs, total L for
  resistors).  Two decisions:
  - `lvs_exact=False`: the schematic draws each FET as one device (the pair is W=200 nf=1), the
    layout draws fingers and halves, so counts per finger size cannot be equal against the xschem
    netlist.  netgen merges the parallel fingers and compares the merged W and L per device, and
    the totals are compared per model and L.  To get exact counts, the schematic would have to
    state the fingering (e.g. the pair as W=25 m=8); that is the schematic's owner's call.
  - Dummies: netgen keeps devices whose terminals are all on one net.  `signoff.strip_dummies`
    removes, from a copy of the extracted netlist, the FETs/resistors whose every terminal is on
    AVDD or AVSS, and requires that exactly the drawn dummies (`placement.dummies()`: 4 pfets, 2
    resistors) were removed; any other device shorted to a supply fails LVS (test
    `test_dummy_filter_keeps_a_shorted_device`).
- Structure: the p-tap ring and the n-tap/n-well ring are each closed and enclose every poly,
  diffusion, met3 and met4 shape (the met2 pin columns cross the rings on purpose).
- PEX: C-only (ground + coupling) through the flow; R+C with `make amplifier-pex-rc`.
  The flow's PEX pin check read only the first line of a `.subckt` header; with 15 pins Magic
  continues it on a `+` line.  Fixed in `cpelab/signoff/pex.py` (both places that parse it).

## Planted faults (tests/test_amp_layout_proof.py; each on a copy of the GDS)
| fault | how | caught by |
|---|---|---|
| mis-sized gain resistor | unit RG1_1 regenerated at 2 x its length (layout only) | LVS (L property error, total L 356.5 vs 348 um) and the post-layout gain row (gain ~96) |
| open in the input route | 2 um cut out of the INP spine column above its highest track | LVS (no unique match) |
| spacing cut | AVSS spine column widened to 0.10 um from its neighbour | Magic DRC met2.2 (KLayout m2.2 in the long form, CPELAB_LONG=1) |
| broken guard ring | 5 um cut out of the p-tap ring, every layer | structure (p-tap ring) |

## Known weaknesses (not fixed)
- The routing is not symmetric between op-amps A and B: every multi-channel net runs to the spine at
  the left, so B's tracks are longer.  Post-layout the nominal (no-mismatch) netlist shows
  -1.4 uV of offset (-0.9 .. -2.3 uV over 17 corners) and 0.86 mV of 10 kHz ripple at the output
  (schematic: -0.16 uV, 0.03 mV), and the Monte Carlo mean moves from +0.47 to -2.30 uV (seeds
  1-30, tt 27 C): the parasitics of the chopper and clock tracks differ between the sides.  The
  input impedance falls from 514 to ~400 MOhm (track capacitance on INP/INN and the CH1 nodes).  A mirrored spine (A's nets left, B's right) or
  symmetric clock trunks would be the next step.
- Clock lines (PH*, PHD*) run on met3 tracks beside signal tracks in the same channels; no shielding.
- No fill and no density check (a finished tile only).
- Area is dominated by routing channels and the 2 x 70 x 70 um Miller capacitors; not optimised.
