# chopper_ia layout (issue 12, first part)

| file | what |
|---|---|
| `../placement.py` | the layout script: `units()` (schematic devices -> generated cells), `rows()` (placement plan), `place()` (placement, router, rings, pins), `build(out_gds)`; `python -m blocks.amplifier.placement [--png]` |
| `../signoff.py` | `CELL` / `FLOW` for the shared sign-off flow (`cpelab.signoff`), the dummy filter for LVS, the planted faults `FAULTS`; `python -m blocks.amplifier.signoff {build,drc,lvs,structure,pex,signoff}` |
| `../postlayout.py` | the amplifier's own benches on the extracted netlist, pre/post side by side; rows `amp_*_post`, `amp_area` |
| `chopper_ia_layout.png` | picture of the layout (`python -m blocks.amplifier.placement --png`) |
| `../postlayout.md`, `../postlayout_rc.md` | long-form post-layout figures, C-only (`make amplifier-postlayout-long`) and R+C (`make amplifier-pex-rc-long`), clock block driving the switches |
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
| mis-sized gain resistor | unit RG1_1 regenerated at 2 x its length (layout only) | LVS (L property error, total L 356.5 vs 348 um) and the post-layout gain row (gain 96.19 at tt 27 C; hand estimate 96.3) |
| open in the input route | 2 um cut out of the INP spine column above its highest track | LVS (no unique match) |
| spacing cut | AVSS spine column widened to 0.10 um from its neighbour | Magic DRC met2.2 (KLayout m2.2 in the long form, CPELAB_LONG=1) |
| broken guard ring | 5 um cut out of the p-tap ring, every layer | structure (p-tap ring) |

## Measured (C-only extraction; voltage-source clocks, 1 kOhm source, VCM 1.2 V)
The post-layout rows are now judged with the clock block driving the switches (issue 12, Release 4c):
`../postlayout.md` (C-only), `../postlayout_rc.md` (R+C) and `../README.md` section 'Post-layout'
(offset 17.36 uV C-only, 20.28 uV R+C: FAIL, from the clock block's 781 ns non-overlap on this
layout's asymmetry).  The post figures in this table are the earlier voltage-source-clock runs, kept
for comparison.

| figure | value | conditions | runs |
|---|---|---|---|
| area | 0.1176 mm^2 (343.1 x 342.7 um) | bounding box, rings and pin stubs included | - |
| DRC | Magic drc(full) 0, KLayout feol/beol/offgrid 0 | reference layout | - |
| LVS | unique match, pins matched, no property errors, totals equal; 4 pfet + 2 resistor dummies set aside | xschem LVS netlist of the schematic written from design.Sizes() | - |
| gain, post | 99.854 (pre 99.864); 99.817 .. 99.880 over 17 corners | tt 27 C 3.3 V; long form tt ss ff sf fs x -40/27/85 C at 3.3 V, ff 85 C 3.6 V, ss -40 C 3.0 V | 1 per corner |
| offset of the nominal netlist, post | -1.45 uV (pre -0.16 uV); -0.91 .. -2.36 uV over the 17 corners | no mismatch: layout asymmetry only | 1 per corner |
| offset Monte Carlo, post, stand-in resistor | mean -2.30, sigma 2.22, abs(mean) + 3 sigma 8.98 uV (pre: 0.47, 2.74, 8.69) | tt 27 C 3.3 V | seeds 1-30 |
| offset Monte Carlo, post, kit resistor | FAIL: seed 6 stuck (see below); the other 29: abs(mean) + 3 sigma 8.93 uV (pre: seed 5 stuck, other 29: 8.48 uV) | tt 27 C 3.3 V, amp's source-stepping benches | seeds 1-30 |
| offset Monte Carlo, CI form | abs(mean) + 3 sigma 8.94 uV | tt 27 C 3.3 V, stand-in resistor | seeds 1-4 |
| AVDD current, post | 110.26 uA tt 27 C; max 110.59 uA (ff 85 C 3.6 V) | gain runs | 17 |
| 10 kHz output ripple, nominal netlist | post 0.73 .. 1.05 mV (pre 0.01 .. 0.05 mV) | 17 corners | 17 |
| input impedance 1 kHz | post 379 .. 429 MOhm (pre 496 .. 532 MOhm, sf -40 C excluded) | 17 corners | 17 |
| mis-sized Rg fault: gain | 96.19 | tt 27 C 3.3 V | 1 |

`postlayout.md` is the long form on the kit's res_xhigh_po model (as the amplifier's long-form
datasheet uses); the stand-in figures above are from the run before (commit 1a5de77, same layout).

### Stuck Monte Carlo runs with the kit's resistor model (not a layout effect)
(Superseded: characterise.gain / mc / psrr now repeat a kit-resistor run that lands on a non-physical
solution with the stand-in and the reports name it; the regenerated `postlayout.md` and
`postlayout_rc.md` have no stuck run left.  The history below is kept.)
With the kit's own res_xhigh_po model, one seed in 30 starts from a non-physical operating point
and the transient stays there.  Gmin stepping (the benches before amp's fix 6dd20d3): pre seed 13,
post seed 10, both outputs at ~3.83 V on a 3.3 V supply, ~2.6 mA of AVDD current.  Source
stepping (amp's fix, on this branch now): pre seed 5 (output common mode -0.45 V, AVDD current
reversed, ~2.4 mA), post seed 6 (common mode 3.82 V, ~1.9 mA); and the pre-layout gain run at sf
-40 C 3.3 V (gain 2.1, AVDD current -97 mA; its post-layout twin is normal, 99.876).  The schematic shows it too, so it
is for the amplifier's owner (a ramped-supply transient start, or the resistor model's term).  The
verdict row stays FAIL (inf) as measured; `postlayout.md` lists the stuck seeds and, for
information only, the figure without them.

## Known weaknesses (not fixed)
- The routing is not symmetric between op-amps A and B: every multi-channel net runs to the spine at
  the left, so B's tracks are longer.  Post-layout the nominal (no-mismatch) netlist shows
  about -1.5 uV of offset and 0.86 mV of 10 kHz ripple at the output (schematic: -0.16 uV,
  0.03 mV), and the Monte Carlo mean moves from +0.47 to -2.30 uV (seeds 1-30, tt 27 C): the
  parasitics of the chopper and clock tracks differ between the sides.  The input impedance falls
  from 514 to ~400 MOhm (track capacitance on INP/INN and the CH1 nodes).  A mirrored spine (A's nets left, B's right) or
  symmetric clock trunks would be the next step.
- Clock lines (PH*, PHD*) run on met3 tracks beside signal tracks in the same channels; no shielding.
- No fill and no density check (a finished tile only).
- Area is dominated by routing channels and the 2 x 70 x 70 um Miller capacitors; not optimised.

## R+C extraction (issue 12, section 5)
`make amplifier-pex-rc` (the CI-form corners on the R+C netlist; `cpelab.blocks amplifier pex --rc`)
and `make amplifier-pex-rc-long` (mk/selftest.mk: `postlayout --long --rc`, 17 corners x 3 supplies
and 30 seeds with the kit's resistor model; run 2026-12-16 with the clock block: `../postlayout_rc.md`,
15 min for the post view on 5 simulators).  The figures below are the earlier CI-form run with
voltage-source clocks.  Measured on 2026-12-16 (the
amplifier cell as the self-test core instances it; Magic R+C: extresist on every signal net, AVDD and
AVSS left unmeshed): R+C extraction 93 s; tt 27 C 3.3 V, stand-in resistor model, seeds 1-4 (one
simulator, machine loaded), 256 s:

| row | R+C | limit |
|---|---|---|
| amp_gain_post | 99.869 | 99 .. 101 |
| amp_offset_post (\|mean\| + 3 sigma, seeds 1-4) | 9.20 uV (mean -4.14, sigma 1.69, worst -5.92) | <= 20 uV |
| amp_supply_post | 110.26 uA | <= 200 uA |
| CMRR worst (seeds 1-4) | 102.1 dB | (amp_cmrr >= 80 dB) |

Nominal run: offset -1.60 uV, ripple 1.346 mV at 10 kHz, input impedance 409 MOhm.
