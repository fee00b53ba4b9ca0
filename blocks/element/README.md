# cpe_element: the tunable constant-phase element (Release 2)

Z = 1/(s^0.5 Ca), Ca = 10 nF/s^0.5 over 1-100 kHz.  Sizes: `sizing.md` (from `blocks.element.sizing`).
Measured figures: `datasheet.md` (long form, with plots in `plots/`).

## Files
| path | what |
|---|---|
| `cpe_element.sch`, `cpe_element.sym` | xschem schematic and symbol, **generated** from `element_sizing()` by `python -m blocks.element.netlists` (schematic + netlists; `blocks.element.schematic` writes the schematic alone) (do not edit by hand; `tests/test_element_schematic.py` fails when they are not what the current sizing gives) |
| `tb/zac.spice` | (1) impedance, 1 A AC current drive, 100 Hz-10 MHz |
| `tb/ztune.spice` | (2) series-bias and (3) bulk tuning, (4) corners: AC voltage drive on a DC series bias; bulk through 10 kOhm |
| `tb/zmc.spice` | (5) Monte Carlo mismatch: N copies of the element in one netlist, `*_mm` models, fixed seed |
| `tb/thd.spice` | (6) THD of the current at 10 kHz, transient |
| `tb/noise.spice` | (7) `.noise` at IN against 4kT Re{Z} |
| `tb/rtemp.spice` | res_xhigh_po R(T), for the temperature-coefficient check of the trimmed models |
| `tb/cgg.spice`, `tb/rxhigh.spice`, `tb/bulk_bias.spice` | characterisation benches used by the sizing (not this release's) |
| `tb/cgb.spice`, `tb/rlim.spice` | gate capacitance and its body share vs T and bias; R(L) of the limiter's res_xhigh_po_1p41 (used by the sizing) |

Python (package `blocks.element`): `netlists.py` (xschem netlists of the schematic, `netlist(lvs=False|True)`),
`benches.py` (the bench declarations over `tb/` and their measure functions; run one with
`python -m cpelab.bench element series`), `verdicts.py` (element rows judged), `datasheet.py`,
`postlayout.py`, `placement.py` (layout script; capacitor dummies), `resarray.py` (the interdigitated
resistor array: plan and drawing), `amp_load.py` (the amplifier's input capacitance: the load at IN), `block.py` (the declaration the shared machinery
reads: cell description, benches, entry points).  Shared machinery: `cpelab/bench.py` (runner),
`cpelab/models.py` (trimmed model files), `cpelab/datasheet.py` (writer), `cpelab/signoff/` (flow).
Make: `make element-netlist`, `make element-short` (CI form), `make element` (writes this folder's datasheet).

## Topology and one deviation
Pins `IN RET VB DNW`.  Rp: res_xhigh_po_0p35 segments in series IN-RET; Cp: gate on IN.  Branch k:
R_k (segments) from IN to gk, gate capacitor Mk with gate gk, drain and source on RET, body on the
p-well net PW.  Rlim (res_xhigh_po_1p41) from VB to PW: the bulk current limiter (issue 8).
Resistor bodies on RET (the resistors sit on substrate outside the deep n-well; RET is also the
guard ring / substrate tie).  Dummies (issue 8): capacitor dummies with every terminal on PW,
resistor dummies with both ends and body on RET (item 8 below).  DNW is the deep n-well / n-well ring tie, a pin only (no device in
the schematic; benches hold it at 1.8 V, above the p-well).

Deviation from "S, D and B on the p-well terminal": with source, drain and body tied there is no
body-to-source voltage left to tune, so the bulk terminal could not change Ca.  Following Fig. 2 of
the course reference `000_7cc5fc3cb2cd4aaf.txt`, source and drain go to the return (RET) and the
body (isolated p-well) gets its own terminal VB; a DC voltage on VB then forward-biases the
p-well-to-source/drain junctions and moves the gate capacitance.

Device multiplicity: a gate capacitor of nf fingers of w x 20 um is netlisted as one finger
(W = w, nf = 1) with `mult = m = nf` (the kit symbol writes `mult=@mult m=@mult`: `m` multiplies
the device, `mult` only scales the mismatch term), so total gate area = nf w L as in the sizing.  A
single instance W = nf w with nf fingers is not usable: the combined model has no bin above
W = 1010 um (C1 is 2656 um).  Junction geometry per unit (`as ad ps pd`) is that of an nf-finger
device with shared diffusions (the kit symbol's formulas, 0.29 um diffusion) divided by nf, so
the p-well forward current sees the layout's junction area.

## Bench conditions (all benches, every row; issue 8)
- RET at 0 V.  DNW at 1.8 V.  The VB pin is driven from a 50 Ohm source (`Rvb`), with **no
  capacitor on VB**: the bulk current limiter is part of the block (`Rlim`, below).  Load at IN:
  **1 pF** (`Cload`: the amplifier's input and routing; at least 1 pF until the amplifier exists,
  then its measured value, `blocks.element.sizing.C_LOAD`).  The decks take these from
  `blocks.element.benches.ROW_CONDITIONS`, which reads the sizing's values, so a change flows through.
- Information only, beside the rows: through a pad (200 Ohm in series, 1 pF at the pad, as paper
  `000_7cc5fc3cb2cd4aaf.txt` simulates; the impedance bench's `pad` point), and the bulk
  AC-grounded by a 1 uF bench capacitor (its `dec` point; `python -m cpelab.bench element impedance`).
- Ca = geometric mean of 1/(|Z| w^0.5) over 1-100 kHz (40 points per decade).  The phase row is
  judged on the whole in-band range (minimum and maximum) at both series-bias ends.
- Bench (1) uses current drive; the tuning/corner benches need a DC voltage on IN, so they use a
  voltage source (DC + 1 V AC) and Z = V/I; the two agree at 0 V (tested).
- Monte Carlo: every copy has its own load, its own VB source and 50 Ohm, and its own limiter (inside
  the copy); per sample the in-band phase minimum and maximum are reported (the "worst" phase
  flipped between the ripple's two sides with mismatch: a bimodal statistic).

## Issue 8: the element as a chip uses it (decisions, with the numbers that made them)
Measured figures are from `datasheet.md` (long form, schematic, seed 20240611); model figures from
`blocks.element.sizing` (the synthesis model, `ladder.element_impedance`).

1. **Bulk current limiter in the block.**  `Rlim` = 8.0 kOhm (tt 27 C) of res_xhigh_po_1p41,
   W = 1.41 um, L = 5.38 um (3.8 squares; its contact heads are 48 Ohm, 0.6 %), from the VB pin to
   the p-well net `PW` that every gate capacitor's body sits on; its own body terminal on RET.
   Value: the current is (0.9 V - V_pw)/Rlim and is largest where the resistor is lowest and the
   junction leakiest, ll 85 C (R = 0.744 x nominal with the card's tc): 81.2 uA there (limit 100 uA),
   46.2 uA at tt 27 C, 21.6 uA at hh -40 C.  Without the limiter (planted in
   `tests/test_element_issue8.py`) the 50 Ohm source draws 6.74 mA at ll 85 C (p-well at 0.56 V).
   The same resistor family as the ladder was chosen so the limiter tracks the ladder's corners and
   temperature (the synthesis scales both together).  The bulk tuning ratio stays 1.234..1.441.
2. **Why the limiter moves the phase, and why no on-chip decoupling.**  At 0 V the gate current
   returns mostly through the p-well: Cgb/Cgg = 0.963 / 0.899 / 0.779 at -40 / 27 / 85 C
   (`tb/cgb.spice`; 0.03 at 0.7 V, where the channel returns it to source/drain).  The limiter
   therefore sits in series with ~90 % of the gate capacitance and adds a real part to Z: the
   Release-2 ladder with an 8 kOhm limiter and 1 pF at IN has a model phase error of 4.06 deg
   (fails +-4).  To make the limiter invisible instead, the p-well would need an AC ground below
   ~1 kOhm at 100 kHz, i.e. >= 1.6 nF: 0.61 mm^2 even at the 2.6 fF/um^2 of a biased MOS gate, six
   times the whole element; 100 pF (0.038 mm^2, 40 % of the area budget) is 16 kOhm at 100 kHz, more
   than the limiter itself, so it would not help.  Decision: **the ladder includes the limiter** --
   the synthesis models each gate's body share in series with Rlim x (R corner) + 50 Ohm and fits the
   ladder with it (`sizing.robust_ladder`).  Measured: the 1 uF bench capacitor on VB changes the
   tt 27 C worst phase by < 0.01 deg (-47.66 both), so the block does not need it.  The fitted
   ladder depends on the limiter: model error 3.66 deg with no limiter, 3.09 at 4 kOhm, 2.70 at
   8 kOhm, 3.44 at 12 kOhm, 4.29 at 16 kOhm; a 3x limiter is planted and caught at hh -40 C.
3. **Load at IN.**  The load is part of the top of the ladder (Cp drawn = 0.92 pF on top of the
   1 pF; Release 2 had Cp = 0.67 pF in total).  The ladder is fitted for the stated load, and it is
   sensitive to it: model error 4.44 deg with 0.5 pF, 3.54 deg with 1.5 pF, 4.44 deg with 2 pF (the
   fit for 1 pF is 2.70).  **The amplifier exists now; its input capacitance is measured**
   (`python -m blocks.element.amp_load [--post] [--kit-r]`): the amplifier's own chopped deck with a
   2.5 mV, 1 kHz sine on INP alone (INN at the common mode, 500 Ohm per leg, ideal clocks, 3.3 V),
   C_in = Im(I/V)/(2 pi f) by lock-in over one period -- the time average over the chopper's two
   phases, what the element sees: **534.4 fF** on the schematic at tt 27 C (534.4 at ss -40 C, 536.6
   at ff 85 C; the same 534.4 fF with the kit's res_xhigh_po model instead of the CI stand-in) and
   **677.6 fF** after the amplifier's C-only extraction (tt 27 C).  Routing estimate, element IN to
   amplifier INP on the self-test chip: 300 um of 1 um met2, 0.02 fF/um^2 area + 2 x 0.04 fF/um
   fringe = 30 fF, doubled for vias, neighbours and a longer route: 60 fF.  Load =
   max(1 pF, 677.6 + 60 fF) = **1 pF**: the issue's floor still governs, so the fit and the rows are
   unchanged; `tests/test_element_load.py` re-measures the schematic figure in CI and fails when
   `C_LOAD` is not what the rule gives (planted: a 1.0 pF amplifier input would need 1.06 pF).  If
   the amplifier's input grows past 0.94 pF, set `C_LOAD` and re-run the sizing (schematic and
   layout follow).  Through a pad (information): worst phase -49.24 deg at tt 27 C, inside
   -49..-41 deg from 708 Hz to 33.5 kHz.
4. **Resistor temperature.**  The trimmed models apply the combined card's own body tc: tc1 =
   -1.47e-3 - 5e-7 rs (rs = 2000 / 2300 / 1700 ohm/sq at nom / hh / ll: -2.47e-3 / -2.62e-3 /
   -2.32e-3), tc2 = 2.7e-6, tnom 25 C (`cpelab.models.r_temp_factor`; the trimmed file
   matches it within 1e-4).  With it R spans 0.744x (ll 85 C) .. 1.366x (hh -40 C) of tt 27 C, and
   Ca (~R^-0.5 C^0.5, with Cgg +4.2 % at 85 C) spans a ratio of ~1.35 against the window's
   11.8/8.5 = 1.388.  Design: the synthesis fits all 9 corner/temperature pairs at once and places
   the level with 0.8 % margin above 8.5 and 2 % below 11.8 (Release 3's extraction raised Ca by
   1.5 %), so Ca(tt 27 C) = 9.894, not 10.000.  Measured: 8.591 (hh -40 C) .. 11.576 (ll 85 C).
   The Release-2 sizing gave 11.848 at ll 85 C with the card's tc (fails).
5. **Band and phase budget.**  Instead of Release 2's widened band (833 Hz-246 kHz, margin 1.2 at
   both ends), the fit is judged on 1-100 kHz over the 18 scenarios (9 corner/temperature pairs x
   series bias 0 and 0.7 V) with a 2.7 deg model budget; the remaining 1.3 deg is for FET corners,
   mismatch and extraction.  Measured over tt ss ff sf fs hh ll x -40/27/85 C x 0/0.7 V:
   -47.73 .. -42.23 deg.
6. **Area.**  85.5 pF of drawn gate capacitance (Release 2: 96.3 pF), 0.0664 mm^2 of gate
   (0.0747); estimate with the Release-3 layout's overhead (x 1.34) plus the resistor and limiter
   footprints: 0.090 mm^2 against the 0.095 mm^2 target (`Sizing.area_estimate_mm2`).  Laid out
   with the dummies and the interdigitated resistor array: **0.09423 mm^2** (541.3 x 174.1 um,
   guard ring included; 7 rows of 24 fingers, the most compact row count with the dummies: 19 per
   row gave 0.0963 mm^2).
7. **Resistor devices and the interdigitated array.**  Every ladder resistor is cut into
   res_xhigh_po_0p35 segments of about 20 um (`sizing.RES_SEG_MAX` = 21 um): R1 9 x 19.68 um,
   R2 4 x 20.56, R3 1 x 20.45, Rp 19 x 20.64, and R4 (28.8 kOhm, one 3.9 um segment = 11 squares,
   whose contact heads, etch bias of the body length and head transitions would be ~4 % of it) as
   **5 parallel segments of 19.58 um** (`RES_SEG_MIN`, `RES_UNIT_UM`).  All 38 segments are 56-59
   squares: the two contact heads (2 x 224 Ohm, model card 188.2/(w+1.41) per end) are 0.15 % of
   every segment, the same share for every resistor, so it cancels in the ratios; lengths differ by
   at most 5 %, so every segment has the same width, pitch and nearly the same length.  Phase B's
   R4 in res_xhigh_po_1p41 (19.5 um) is gone: a different device cannot be interdigitated with the
   0.35 um segments and does not share their width bias.  The values equal the ladder's to 0.05 %.
   The segments fill one array of 4 rows x 10 slots (`blocks/element/resarray.py`): every series
   resistor spread over rows with an odd count in each row its chain passes through, the parallel
   and single segments in the free slots nearest the middle, and in each row the segments of all
   resistors interleaved at evenly spaced positions (every other row mirrored).  Matched segments
   therefore sit side by side over the whole array and share its x and y gradients (sheet, width,
   temperature); centroids (pitches, rows) from the centre: Rp (-0.08, -0.03), R1 (0.50, 0.06),
   R2 (-0.25, 0.00), R4 (-0.30, 0.10), R3 (-0.50, -0.50, one segment).  A planted stacked
   arrangement fails the check (`tests/test_element_resarray.py`).
8. **Dummies.**  Capacitor array: at both ends of every row a one-finger nfet_g5v0d10v5 of that
   row's end-finger width and L = 1 um, and below and above the array a row of 24 fingers of
   L = 20 um and W = 0.42 um (`placement.dummy_plan`): each dummy matches the edge it faces over
   that edge's whole length (W along the row ends, L along the top and bottom rows), so the outer
   fingers have a gate-and-diffusion neighbour beyond their ring as the inner ones do, and every
   active gate is a dummy's depth further from the n-well ring (well proximity).  The other
   dimension is short because full 20 x 20 um dummy fingers on every side would cost 0.0125 mm^2
   (0.104 mm^2 in all, over the 0.1 mm^2 limit).  **Every terminal of a capacitor dummy (gate,
   source/drain, body) is on PW**, the p-well it sits in: no voltage across its oxide or junctions,
   so no current and no capacitance on a signal node; a gate or source/drain on RET would put up to
   0.5 pF per dummy between RET and PW, in series with the bulk limiter, which the ladder's fit does
   not know about.  Resistor array: a dummy segment at both ends of every row (and in the two unused
   slots), the same device and length as its neighbours, **both ends and body on RET**: it sits on
   the substrate that RET ties, carries no current, and gives the outer segments the same poly
   neighbour at 0.83 um as the inner ones (etch and lithography of the 0.35 um body).  The end
   dummies are tied to the array's own p-tap ring in li, the two inner ones by their channel tracks.
   The schematic carries every dummy (XMDX*, XMDY, XRD*), so LVS is exact-count: nfet 230/230
   (168 gate fingers + 14 + 48 dummies), res_xhigh_po_0p35 48/48 (38 + 10), res_xhigh_po_1p41 1/1.
   A dummy missing in the layout (capacitor or resistor) or a dummy gate on RET fails LVS
   (`tests/test_layout_proof.py`); a schematic without them fails the stale check.
9. **Layout (phase B).**  The limiter is drawn (its own cell above the resistor array); the p-well
   taps carry the label PW and reach a PW trunk in metal; pins are pin-purpose shapes with labels at
   the cell edge (IN, VB, DNW on met2, RET on met1); the resistor array's ring and the limiter's ring
   are strapped in met1 to the outer ring, so no net is joined only through the substrate (the shared
   `cpelab.signoff.connect`, with the element's planted faults in `blocks.element.layout_faults`).
   The capacitors are a 2-D common centroid (each row also mirrored about its own centre: 19 gate
   devices in 7 rows of 24 fingers; every centroid within 0.7 finger pitch and 0.1 row of the array
   centre, `layout/README.md`).  After extraction every element row passes at tt 27 C, hh -40 C and
   ll 85 C on both netlists (long-form datasheet); Ca at ll 85 C: 11.577 schematic, 11.763 C-only,
   11.740 R+C against 11.8 (the thinnest margin, 0.3 %).  All 33 conditions (7 library sections and
   4 cross corners x -40/27/85 C) on both extracted netlists: `python -m blocks.element.postlayout
   --rc --all` (45 min on 3 workers, loaded machine; not part of `make`).  Over the 21 judged
   conditions every row passes: phase -47.83..-42.44 (C-only) / -48.00..-42.56 deg (R+C), Ca
   8.733..11.763 / 8.727..11.740, series ratio >= 1.398 / 1.399, bulk ratio >= 1.170 / 1.171, bulk
   current <= 86.19 uA.  Information only (cross corners, not judged by the rows): ff+ll 85 C gives
   Ca 11.819 after C-only extraction and 11.796 after R+C, i.e. a fast-FET + low-R die at 85 C sits at
   the 11.8 edge; the rows are judged on the library's own sections, as before.

## Models
- Combined library (`libs.tech/combined`), pinned by the spec.  `cpelab.models` writes, per
  corner, a trimmed copy of a library section into `build/element/models/`: identical to the
  section except that `models_fet.spice` (2 MB) is replaced by the one FET subcircuit used
  (nfet_g5v0d10v5).  `tests/test_element_models.py` checks identical impedance (relative difference
  < 1e-9) against the full sections tt, ss and hh.  A bench then loads in well under a second.
- Corners: the library's sections are FET corners (tt ss ff sf fs, nominal R/C) and R/C corners
  (hh ll, typical FETs).  The trimmed files rebuild a section from its parameter files, which also
  allows cross corners (ss+hh, ff+ll, ss+ll, ff+hh); the long datasheet prints them as extra
  information; the spec rows are judged on the library's own sections.
- res_xhigh_po temperature: the combined model's body resistor is an expression, and ngspice
  ignores the temperature coefficients of its model card (R flat over -40..85 C).  The trimmed files
  multiply the body expression by (1 + tc1 dT + tc2 dT^2), dT = T - 25 C, with the card's own
  coefficients: tc1 = -1.47e-3 - 5e-7 rs (rs the corner's sheet parameter), tc2 = 2.7e-6, tnom 25 C
  (`continuous/models_resistors.spice`).  Checked against `cpelab.models.r_temp_factor` at
  -40/25/85 C for tt, hh and ll (`tests/test_element_models.py`).  Release 2 used the ngspice
  library's rs-free -1.47e-3 (tnom 27); the pinned combined library's card is followed now.
- Noise: for the same reason ngspice gives that body resistor no thermal noise at all (with the
  bulk AC-grounded the element shows only 2-5 % of sqrt(4kT Re Z), see the datasheet).  The noise bench runs the kit model as is and with `noisy=1` set
  on the body resistor (trimmed file, `rnoise=True`), which gives sqrt(4kT Re Z) within 1 %.
- Mismatch: `*_mm` sections; draws happen at parse time, one per device instance, with `.option
  seed`.  The same seed reproduces every figure, another seed changes them (tested).

## Status
See `datasheet.md`.  Known open points are listed in its specification table.
