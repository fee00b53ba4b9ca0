# Lab 05 - The amplifier's layout

## What you build
The layout of `chopper_ia`, the chopper instrumentation amplifier of Lab 04 (schematic
`blocks/amplifier/chopper_ia.sch`, sizes in `blocks.amplifier.design.Sizes`), on SKY130: a GDS with
top cell `chopper_ia`, made by a Python script `build_layout.py` with a function `build(out_gds)`
that writes the GDS.

Rules of the house (as in Lab 03):
- every device comes from Magic's sky130 generators run in batch Magic
  (`sky130_fd_pr__pfet_g5v0d10v5`, `nfet_g5v0d10v5`, `res_xhigh_po_0p35`, `cap_mim_m3_1`); no cell
  copied from a kit library;
- placement, wells, rings and wiring are drawn with the `klayout.db` Python module;
- sizes come from `blocks.amplifier.design.devices()` (the schematic's own device list), so the
  layout follows a sizing change.  `blocks.amplifier.placement.units()` / `device_list()` /
  `generate_devices()` show one way to turn it into generator calls; the stub uses them.

Most of the amplifier is ordinary wiring.  Three parts decide whether the layout keeps the
schematic's offset, gain accuracy and isolation, and the grader looks at each:

1. **The input pairs** (M1/M2 of op-amp A and of op-amp B; pfet, W = 200 um, L = 4 um each).
   Split each device into two halves and place each op-amp's pair in one row as A B B A
   (common centroid), with a dummy finger of the same length at both ends of the row.  The dummies
   are devices with every terminal on AVDD (pfet) or AVSS (nfet): the grader sets aside, before
   LVS, every device whose terminals are all on one supply net.
2. **The gain resistors** (Rg: 9 parallel strings of 2 units; R2P and R2N: 11 units each; all one
   res_xhigh_po_0p35 unit, L = 8.5 um).  Put all 40 units in one row, the same unit cell for each,
   R2P and R2N mirror images about the row's centre with the Rg units interleaved between them, and
   a dummy unit (both ends and body on AVSS) at each end of the row.
3. **Guard rings and supplies.** A closed p-tap guard ring (tap + psdm, contacted, AVSS) around
   everything, and outside it a closed n-tap ring on an n-well ring (AVDD).  The amplifier has its
   own AVDD/AVSS pins; it shares no supply with the clock logic (Release 4b), which sits in its own
   ring at a distance on the self-test chip.

What the layout must hold besides:
- every net joined in metal: each device's own tap ring, each resistor's ring and both guard rings
  reach their net through contacts and li/metal, never only through the substrate or a well;
- the 15 pins `AVDD AVSS IREF INP INN OUTP OUTN PH1 PH1B PH2 PH2B PHD1 PHD1B PHD2 PHD2B` as
  pin-purpose shapes (met1 68/16, met2 69/16 or higher) on drawn metal, each with its label
  (68/5, 69/5, ...) on it and touching the cell boundary (prBoundary 235/4).  A pin may cross the
  guard rings on a metal the rings do not use; the structure check accepts poly, diffusion, met3
  and met4 only inside the rings;
- hvi over the 5 V devices (every device here is g5v0d10v5).

The stub in `labs/05/stub/build_layout.py` generates every device cell (the pair halves and the
dummies included) and drops them side by side: nothing is wired.  Copy the folder and finish it.

Before you draw, answer in your report:
1. The offset of this amplifier is chopped: the input pair's Vt mismatch leaves as a 10 kHz square
   wave.  Why does the pair's layout still matter?  (Think of what the chopper does NOT remove:
   the residual from charge injection and from asymmetric clock parasitics, the pair's
   mismatch in the unchopped start-up and in the gain of each half-period, and the cascodes whose
   mismatch is not chopped, see `blocks/amplifier/README.md`.)
2. A linear gradient of threshold voltage across the die (say 1 mV per 100 um along x).  Compute
   the offset it gives for (a) A A B B with 50 um per half, (b) A B B A.  Which gradient does
   A B B A not cancel?
3. The gain is 1 + 2 R2/Rg.  Which errors of the resistor array cancel in that ratio when all units
   are identical and interleaved, and which do not (end effects, a gradient along the row, the
   contact resistance of each unit)?  Why a dummy unit at each end?
4. Why a p-tap ring AND an n-well ring?  Which carriers does each collect, and from where?  What
   would 1.8 V logic switching at 1.28 MHz next to the amplifier inject, and through which path?
   Why does the amplifier get its own AVDD/AVSS pins instead of sharing the logic's supply?
5. The pins cross the guard rings on met2.  Why is that harmless, while a gap in the ring's tap is
   not?

## How it is graded
`pytest labs/05 --submission FOLDER` (or `LAB_SUBMISSION=FOLDER pytest labs/05`; `reference`
grades the course layout, the default is the stub; `make lab NN=05 SUBMISSION=...`).  FOLDER holds
`build_layout.py` with `build(out_gds)` (or a ready `chopper_ia.gds`).  `build()` runs in a
sandbox, not in the grader (as in Lab 03): a separate process with its own temporary folder, no
network, an unprivileged user, 300 s of wall time and 4 GB of memory; it sees the system, the kit,
Python with klayout, Magic and the course repository (read-only).  The grader takes only the GDS it
wrote.  A GDS that is empty, unreadable, larger than 50 MB, holds more than 2 million shapes or has
no cell `chopper_ia` fails every check with that reason.  Each step has a time limit (900 s;
1800 s for the lab).  The grader:

1. reads the GDS: top cell `chopper_ia` with the 15 pin labels (`test_top_cell_and_labels`); pins as
   pin shapes at the cell edge (`test_pins_at_edge`); every tap joined to its net in metal
   (`test_taps_in_metal`, `cpelab.signoff.connect`);
2. DRC with Magic's full deck (`drc(full)`): zero errors (`test_drc_magic`);
3. DRC with the kit's KLayout deck (`sky130A_mr.drc`, feol + beol + offgrid): zero errors
   (`test_drc_klayout`);
4. LVS (`test_lvs`): Magic extraction; the dummies set aside (devices whose every terminal is on
   AVDD or AVSS, any number; a schematic device shorted that way is then missing and fails); netgen
   with the kit setup against the xschem netlist of the amplifier drawn from the current sizing:
   "Circuits match uniquely", pins matched, no property errors; and per model and L the totals of
   W x m (FETs) and of L (resistors) equal to the schematic's.  Fingers and halves are yours to
   choose (the schematic draws each FET as one device);
5. structure (`test_structure`): a closed p-tap guard ring and, around it, a closed n-tap ring on
   n-well, each enclosing every poly, diffusion, met3 and met4 shape;
6. matching (`test_common_centroid`, `cpelab.signoff.matching`): it finds each input pair as two
   pfet gate nets of W x L = 800 um^2 each whose fingers share a source/drain net (the tail), and
   requires for both pairs (a) the area-weighted centroids of the two devices' gates within
   max(0.5 um, 1 % of the pair's extent) of each other and (b) a gate of the same length, belonging
   to neither device, within 10 um beyond each end of the pair's row;
7. after extraction (`test_postlayout[...]`): your layout is extracted by Magic (C-only
   parasitics) and the amplifier's own chopped benches run on the extracted netlist at tt 27 C,
   3.3 V (1 kOhm source, 5 mV differential at 1 kHz, the course's clock block driving the switches:
   its level shifters at transistor level, the divider as its replayed waveform, 781 ns
   non-overlap; IREF 5 uA, the constant-value stand-in of res_xhigh_po that the amplifier's CI uses):
   - `amp_gain_post`: gain within 99 .. 101;
   - `amp_supply_post`: AVDD + DVDD current (the shifters included) <= 200 uA;
   - `amp_offset_post`: |mean| + 3 sigma of the input offset over Monte Carlo seeds 1-4
     (per-instance mismatch) <= 20 uV.  Four seeds are a check of the layout, not the block's
     statistics (the block's sign-off uses 30).  The clock's long non-overlap turns the layout's
     asymmetric parasitics into offset: the course layout measures 14.3 uV here (7 uV of it is the
     nominal shift), so route the two op-amps' chopper and feedback nets alike.
   The area (bounding box) is information only (`amp_area`): the course layout is 0.118 mm^2.

No rule is waived.  Density and fill are checks of a finished tile, not of this block: they are not
run here.  Each failure message names the check and, for DRC, the rules that fired and their
counts; for LVS the nets and devices that differ; for matching the pair's place and the two
centroids.  Reports are kept under `build/lab05/<hash>/`.

## Useful commands
    make amplifier-layout                          # the course layout -> build/amplifier/layout/chopper_ia.gds
    python -m cpelab.signoff amplifier drc --gds my.gds
    python -m cpelab.signoff amplifier lvs --gds my.gds     # expects the course layout's dummies (4 pfet, 2 resistor); the grader accepts any number
    python -m cpelab.signoff amplifier structure --gds my.gds
    python -m blocks.amplifier.postlayout --gds my.gds     # post-extraction rows, judged
    python -c "from cpelab.signoff import matching; print(matching.check('my.gds', 'chopper_ia', 800, 2))"
