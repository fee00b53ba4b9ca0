# selftest_core: the self-test chip's core (issue 12, Release 4c)

The element (`cpe_element`), the chopper amplifier (`chopper_ia`) and the clock cell (`chop_clk`),
each instanced from the cell its own block generates (`blocks/<block>/...flow.build_into`, never a
copied GDS), plus the reference resistor RREF, wired in one top cell by `layout.py` (klayout.db).

    make selftest-layout        # build/selftest/layout/selftest_core.gds (+ layout_info.txt)
    make selftest-signoff       # Magic + KLayout DRC, LVS, structure, connectivity, C-only PEX
    make selftest-short         # CI-form datasheet: build/selftest/datasheet/
    make selftest               # long form: datasheet.md + plots/ here (C-only, voltage-source clocks
                                # on the CK ports; --clock-block / --rc on the module add those runs)
    make selftest-system        # the system bench alone
    python -m pytest tests/test_selftest_core.py      # CI proofs (CPELAB_LONG=1: + KLayout, connectivity)

## Floorplan and decisions

| item | decision | reason |
|---|---|---|
| element | left of the amplifier, top edges aligned, 20 um apart; its IN and VB pins (top edge) face the routing channel | IN reaches INP over a short met3 track in the channel: the high-impedance input net stays short and away from the clocks |
| element RET | **AVSS** (the substrate), strapped in metal from the element's p-tap guard ring to the amplifier's AVSS | the element's guard ring is its RET and taps the substrate: on a chip RET cannot be anything but the substrate's potential, so the electrode's return is the chip's analog ground |
| element IN | the amplifier's INP | the electrode the element stands in for feeds the amplifier's input (as the amplifier's "element" source does) |
| VB, DNW | pins (VB on the top edge, DNW the element's own pin on the left edge) | bulk tuning stays available; DNW must sit at or above the p-well (the bench holds it at 1.8 V as the element's bench does) |
| RREF | 135 um of res_xhigh_po_0p35 (990 kOhm at tt 27 C) from the TEST pin to INP, in its own p-tap ring strapped to AVSS | the element is capacitive, so INP needs a DC path; RREF and the element form the divider the self-test reads, V(INP)/V(TEST) = Z/(Z + RREF).  990 kOhm is the element's \|Z\| at 1 kHz (930 kOhm at 0.7 V series bias): the divider is most sensitive where RREF ~ \|Z\| |
| input common mode | VCM = 0.7 V on INN (and INP through RREF) | RET is at 0 V, so the element's series bias is VCM: 0.7 V is the top of its specified series-tuning range (elem_tune_series), and the amplifier keeps its gain there (99.86 at tt 27 C, measured); at 1.2 V the element would be biased outside its range |
| TEST DC level | VCM + I_gate x RREF (0.9412 V at tt 27 C) | the kit's g5v0d10v5 gate current at 0.7 V is 244 nA over the element's 0.066 mm^2 of gate: across RREF it drops 0.24 V and the DC-coupled x100 amplifier rails (found by the system bench, see below).  The tester sets TEST's DC level (a DC servo on the output in a real self-test); the bench computes it from the element's own netlist at the same corner |
| clock cell | mirrored (shifter outputs towards the amplifier), **100 um** above the amplifier's top edge and at its far (right) end: 174 um in x from the amplifier's INP pin | its 1.28 MHz logic and 3.3 V edges couple into the substrate and into nearby wires; the input net (1 MOhm source impedance) is the victim.  Both cells have their own guard rings; the distance keeps the clock's substrate currents and the clock tracks away from the input: the clock tracks run in the channel only right of the amplifier's analog pins and never cross INP.  Measured in the C-only extraction (build of 2026-12-16 before the element's edge dummies): INP couples 1.171 / 1.298 / 1.041 / 1.180 fF to PH1 / PH1B / PH2 / PH2B in the core, the same to 0.001 fF as inside the amplifier cell alone: the core's wiring adds no clock coupling to the input |
| demodulator | PHD1 = PH1, PHD1B = PH1B, PHD2 = PH1B, PHD2B = PH1 | the amplifier's benches wire it so (make-before-break on the folded current nodes) |
| supplies | AVDD/AVSS 3.3 V: amplifier, element ring, RREF ring, clock shifters; DVDD/DVSS 1.8 V: the divider only, on met4 (DVDD to the top edge, DVSS to the right edge) | separate analog and digital supplies, as issue 12 asks; DVSS is not AVSS (the divider sits in its own deep n-well) |
| pins | met2 pin shapes with labels on the top edge (AVDD AVSS IREF INN OUTP OUTN VB TEST), met2 DNW on the left edge, met3 MCLK/RSTB and met4 DVSS on the right edge, met4 DVDD on the top edge | pins as pin shapes at the edge |

Area: 904.42 x 533.92 um = 0.48289 mm^2 (bounding box, with the element's edge dummies merged from
main on 2026-12-16; 0.42295 mm^2 before them; the amplifier 0.1176, the clock cell 0.0138 mm^2; the
rest is the channel and the 100 um clock distance).  datasheet.md holds the figure of its own build.

## Sign-off of the top (blocks/selftest/signoff.py)

- DRC: Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid) on the whole top as built:
  0 / 0 (feol, beol, offgrid in one KLayout run) on the builds of 2026-12-16 (see datasheet.md).  Density and fill: not checked (a finished tile only).
- LVS: the LVS view flattens every block into the top except the kit's hd cells (compared at their own
  level with the kit's SPICE, as the clock cell does), removes the blocks' labels (nets are named by
  the core's pins only), Magic extracts with the hd cells as subcircuits, the amplifier's six
  supply-tied dummies are set aside exactly as its own sign-off does, netgen compares against the
  core's xschem netlist after the blocks' own LVS netlists: "Circuits match uniquely", pins match.
  Our own device comparison reads through the blocks' subcircuits (`Cell.lvs_flat`, new in
  cpelab.signoff): per model and L the totals W x m and L x m, and every hd cell's count.  Counts per
  finger size are not compared (`lvs_exact=False`) because the amplifier's schematic draws each FET
  as one device that its layout splits into fingers (its own sign-off has the same limitation).
- Structure: each block's own rules on its instanced cell (`in_cell`, new rule kind): the element's
  n-well ring, gate coverage and p-tap ring; the amplifier's p-tap and n-tap rings; the clock cell's
  p-tap ring; RREF's p-tap ring.  The ring rule's message now names the cell, the ring's layers and
  the content it must enclose (it used to say "encloses the element" for every cell).
- Connectivity through conductors only (cpelab.signoff.connect): every net in metal, AVSS reaches a
  p-tap on the substrate, DNW an n-tap on the deep n-well (RET, RREF's ring and the amplifier's AVSS
  are joined in metal, not only through the substrate).

## System bench (blocks/selftest/system.py)

The self-test on the extracted core: the core's PEX view cuts the clock cell out and leaves ports
CK_PH1 ... where its outputs land (the bench drives them with the amplifier's voltage-source clocks in
CI, or with the clock block's model: XSPICE divider + transistor-level shifters, long form), plus an
INP probe port that only the error analysis reads.

- Tones: 1, 2.5 and 4 kHz, 3 mV each, all at once on TEST.  The chopper at 10 kHz folds anything
  above f_chop / 2 = 5 kHz (a tone at 10 kHz - f lands on f), so the self-test band is 1-4 kHz of the
  element's 1-100 kHz.  A 2 ms window holds whole periods of every tone and of the chopper; no
  second-order product of two tones (1.5, 2, 3, 3.5, 5, 6.5, 8 kHz) and no chopper sideband (6, 7.5,
  9, 11, 12.5, 14 kHz) falls on a tone, so one lock-in per tone separates them.
- Settling: the element's ladder has time constants of the order of a millisecond; after the tones
  start, the lock-in over 0.2-2.2 ms read the element 5.4 % / 2.0 deg off at 1 kHz, over 1-3 ms
  0.5 % / 0.4 deg (schematic-level core, INP probe).  The window starts at 1 ms.
- Calibration: the amplifier's own transfer at the tones is not 100 at 0 deg (measured: 99.86 / -3.0
  deg at 1 kHz, 99.17 / -7.4 deg at 2.5 kHz, 97.89 / -11.8 deg at 4 kHz: the chopped amplifier's
  closed-loop bandwidth is ~20 kHz).  Assumed ideal it puts the self-test 10.2 % and 14.6 deg off.
  A second run drives the same tones on INN (a low-impedance pin; TEST at DC): G(f) = Vo / (-V(INN)).
  Both runs run in parallel.
- Z = RREF H / (1 - H) with H = Vo / (G(f) V(TEST)); RREF's value: its model at the corner (the value
  a chip calibrates once; uncalibrated, the res_xhigh_po corner spread of +-15 % goes straight into
  |Z|, the phase is unaffected).
- Offset: the amplifier's own input offset in the core = output DC / 100 - DC across its inputs (INP
  probe), from the measurement run and from a short DC-only run (0.2-0.3 ms) that the swapped-clock
  fault uses.

Measured before the element's edge dummies were merged (tt 27 C, C-only extraction, voltage-source
clocks, stand-in resistor model, one nominal run; datasheet.md holds the current build's figures): |Z| within 0.50 % and phase within 0.69 deg of the element's own bench at 1, 2.5 and 4 kHz
(rows selftest_z_mag <= 3 %, selftest_z_phase <= 2 deg); amplifier offset 0.67 uV (row
selftest_offset <= 20 uV).  Two clock wires swapped in the layout: outputs stuck at 3.3 V, offset
-26.7 mV: fails.  The datasheet holds the figures of its own run.

## Not done / limits

- **The system bench with the clock block's model is not done.**  One try (2026-12-16, tt 27 C,
  C-only, XSPICE divider + transistor-level shifters on the CK ports): the calibration run (2.2 ms)
  took 80 min; the measurement run (3 ms) was stopped after 82 min.  The calibration run is not
  valid as it stands: INP sat 4.26 mV below INN (voltage-source clocks: -0.02 mV), the output ripple
  at 10 kHz was 16.2 mV (0.64 mV), and "G(f)" read 166 / -33 deg, 83 / -9 deg, 94 / -4 deg at 1 / 2.5 /
  4 kHz (voltage-source clocks: 99.7 / -3.2, 99.0 / -7.9, 97.7 / -12.6).  Likely cause, not yet
  proven: the shifters' edges inject charge into INP through RREF (1 MOhm) and the element, and the
  DC it pumps settles with the element's long time constants, so the window still sees a drift.
  Next: a longer settling with the clock block, the INP DC over time, and the charge per edge.

- RREF's absolute value is taken from its model at the corner (calibrated); the spread is stated,
  not trimmed.
- The clock cell enters the system bench as its validated model (XSPICE divider + transistor-level
  shifters, pre-layout), not as its extraction; the core's wiring to it is extracted.
- Counts per finger size are not compared in the core's LVS (see above).
