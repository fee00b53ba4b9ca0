# selftest_core: the self-test chip's core (issue 12, Release 4c)

The element (`cpe_element`), the chopper amplifier (`chopper_ia`) and the clock cell (`chop_clk`),
each instanced from the cell its own block generates (`blocks/<block>/...flow.build_into`, never a
copied GDS), plus the reference resistor RREF, wired in one top cell by `layout.py` (klayout.db).

    make selftest-layout        # build/selftest/layout/selftest_core.gds (+ layout_info.txt)
    make selftest-signoff       # Magic + KLayout DRC, LVS, structure, connectivity, C-only PEX
    make selftest-short         # CI-form datasheet: build/selftest/datasheet/
    make selftest               # long form: datasheet.md + plots/ here (C-only, extracted clock path at
                                # tt 27 / hh -40 / ll 85 C, comparison lines; --rc on the module adds R+C)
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

The self-test on the extracted core, with the clock path the chip has.  Two PEX views of the same
build (blocks/selftest/signoff.py):

| view | what is cut out | driven by | clocks | judged |
|---|---|---|---|---|
| `clk` (`pex_gds_clk`) | only the hd divider inside the clock cell (and its deep n-well, whose p-well would float without the hd tap cells) | the divider's validated replay on DIV_PH1 / DIV_PH2 (`blocks.clocks.fastmodel.replay_file`), DVDD 1.8 V through 2 nH + 0.1 Ohm | `extracted`: the clock cell's two level shifters, their wiring to the amplifier and the amplifier's switch gates, all extracted | yes (CI and long form) |
| `cut` (`pex_gds`) | the whole clock cell; ports CK_PH1 ... where its outputs land | the clock block's schematic shifters + the same replay (`block`), or voltage sources (`ideal`: 10 ns edges, 100 ns non-overlap) | as named | no: comparison lines of the long form |

Both views keep CK_PH1 ... as probe ports on the phase tracks and an INP probe port that only the
error analysis reads.  The divider is the only part not extracted: its replay is the XSPICE fast
model's recorded PH1/PH2 (agreement with the hd cells at transistor level within 0.41 ns over 15
corner x temperature points, blocks/clocks/README.md), started `running`: t = 0 lies 1 us after a
PH1 rising edge, so the operating point has the input switches closed in phase 1 as the
voltage-source clocks do.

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
- Clock path (rows selftest_clk_nonoverlap / _edge / _duty): the four phases on the CK nets over one
  chop period at the start of the window: non-overlap as clk_nonoverlap defines it (both
  transitions, PH1/PH2 at 10 % and PH1B/PH2B at 90 % of AVDD), 10-90 % edges, duty error.  A planted
  100 pF on CK_PH1 (in the extracted netlist) fails the edge row.

## Clock path: what the clock block changed, and the numerics (2026-12-16)

The first try with the clock block (the previous session: XSPICE divider in line, started from
reset) was invalid: INP 4.26 mV low, G(1 kHz) "166 at -33 deg", 80 min per run.  Measured this
session on the C-only core (tt 27 C, stand-in resistor, DC-only and tone runs):

- **Not a DC input current.**  The amplifier's own input bias current at INP with the clock block is
  0.003-0.004 nA (ideal clocks 0.008 nA, 781 ns non-overlap 0.008 nA; amplifier bench, 1 kOhm source).
- **A start-up artefact.**  From reset the divider holds PH1 and PH2 low: every input switch is open
  at the operating point, the pair gates float, and the first phase dumps their charge into INP:
  INP starts 77 mV low and recovers through RREF and the element (window means 77, 28, 12, 5.5, 2.5,
  1.1, 0.53, 0.26, 0.14, 0.09 mV at 0, 0.2, ... 1.8 ms).  **On a chip the self-test must wait about
  2 ms after reset before it reads** (to 0.1 mV).  The bench now starts the replay running (phase 1
  at t = 0): INP within 0.044 mV of the voltage-source-clock run's 0.037 mV.  Without the XSPICE
  divider in line a 3 ms run takes 4-7 min instead of > 80.
- **A floating p-well.**  The `clk` view first kept the divider's deep n-well: without the hd tap
  cells its p-well was a node with capacitors only (ngspice: singular matrix, source stepping
  failed, an operating point with INP at 0.29 V).  The view removes that deep n-well.
- **Step size on a quiet high-impedance node.**  In the calibration run INP should stay at its DC
  level; with the shifters' sub-ns edges and a 1 us maximum step it read 1.5-7 % of the INN tone,
  different for every 2 ms window and for trap and gear integration (reltol 1e-4, chgtol, abstol: no
  better).  Maximum step 100 ns: 0.5-0.6 %; 20 ns: 0.02-0.13 %, as the voltage-source clocks (0.05-0.2 %
  at 1 us and 100 ns).  The measurement run is hit the same way: at 1 us one run put INP itself
  2.9 % / 5.3 deg off the element at 1 kHz (INP probe; another run 0.2 %).  The long form uses a
  20 ns maximum step (`MAXSTEP`), the CI form 50 ns (`MAXSTEP_CI`: on the same build 0.49 % / 0.70 deg
  worst against 0.47 % / 0.62 deg at 20 ns; 10 min for the pair of runs on two cores); the
  planted-fault offset runs 1 us.
- **The 781 ns non-overlap** (one master period) is not free: with voltage-source clocks of 781 ns
  non-overlap the calibration read 0.7 % of the INN tone at INP (100 ns: 0.1 %) and the self-test
  1.4 % / 1.3 deg off (100 ns: 0.5 % / 0.7 deg), both with a 1 us step (10 ns edges; not repeated at 20 ns).  The amplifier's post-layout offset with the clock
  block points the same way (blocks/amplifier/README.md, "Post-layout").  A shorter non-overlap (the
  rows ask >= 50 ns) is the next design step for the clock block; not adopted here.  Measured as a
  probe (blocks/clocks/nov_probe.md): N = 10 at MCLK 10.24 MHz gives 97 ns and puts the amplifier's
  post-layout offset back to about -1 uV.

The figures of record are in datasheet.md (its own run).

## Not done / limits

- RREF's absolute value is taken from its model at the corner (calibrated); the spread is stated,
  not trimmed.
- The hd divider is the one part of the core not simulated from its extraction (its replay stands
  for it; at transistor level it would need a 1 ns step over milliseconds); the level shifters, the
  clock wiring and the switch loads are extracted (view `clk`).
- The self-test's tones stay at 1-4 kHz (below f_chop / 2); the element's 4-100 kHz is not read.
- Counts per finger size are not compared in the core's LVS (see above).
