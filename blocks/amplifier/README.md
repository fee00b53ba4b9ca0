# chopper_ia: chopper instrumentation amplifier (Release 4a, issue 10)

Gain x100, differential in and out, 3.3 V, g5v0d10v5 devices, kit resistors and MIM capacitors only.
Everything here is generated or measured by the code beside it.  Figures quoted here come from the
runs named with them (corner, temperature, seeds stated); `datasheet.md` is the long form.

| file | what |
|---|---|
| `design.py` | device sizes (`Sizes`), the device list, xschem schematic + symbol generator |
| `chopper_ia.sch/.sym` | the schematic (generated: `python -m blocks.amplifier.design`); netlisted by xschem |
| `models.py` | bench model files: cpelab.models' trimmed combined library with the g5v0d10v5 FETs kept (and the clock block's 01v8 FETs), the kit's res_xhigh_po or cpelab.models' linearised stand-in (`rlin`) |
| `tb/chopped.spice` | every chopped transient (gain, Monte Carlo offset/CMRR, PSRR, start-up, clock load, transient noise) |
| `tb/noise.spice`, `tb/ac_rej.spice`, `tb/skew.spice` | static .noise/.ac; static CM/supply transfer with mismatch; which skew corner is which (Id) |
| `benches.py` | fills the decks (clock source, resistor model), runs them with the house runner (cpelab.bench.run, at most 3 at once), lock-in/mean/Welch measures |
| `decl.py` | the benches as cpelab.bench declarations (`python -m cpelab.bench amplifier gain`) |
| `block.py` | BLOCK for cpelab.blocks; KIT_DEVICES (the ideal-element check of cpelab.netlist) |
| `characterise.py` | benches 1-7 as functions |
| `datasheet.py` | short form (CI) / long form; judges the amp_* rows of spec/spec.yaml on the runs with the clock block driving the switches, writes through cpelab.datasheet; the long form adds a voltage-source-clock column |
| `postlayout.py`, `postlayout.md`, `postlayout_rc.md` | the same benches on the extracted layout (issue 12, Release 4c), pre/post side by side, rows amp_*_post; long forms C-only and R+C (section 'Post-layout') |

Run: `make amplifier-short` (CI form, into build/amplifier/datasheet/), `make amplifier` (long form
into this folder; run times into build/amplifier/runtime.log), `make amplifier-schematic`,
`make amplifier-netlist`; options: `python -m blocks.amplifier.datasheet --long [--workers 3] [--reuse]
[--clocks block|ideal|block-xspice] [--no-compare] [--rewrite]`.
Tests: `.venv/bin/python -m pytest tests/test_amp_* tests/test_lab04_proof.py -q`.  Lab 04:
`make lab NN=04 SUBMISSION=reference|stub|folder`.

## Pins
`AVDD AVSS` supply; `IREF` 5 uA into the block; `INP INN` inputs; `OUTP OUTN` outputs (their common
mode is the input common mode); `PH1 PH1B PH2 PH2B` input chopper, non-overlapping;
`PHD1 PHD1B PHD2 PHD2B` demodulators (see Clocks).

## Topology and why
The first stage of a three-op-amp instrumentation amplifier, kept fully differential: two chopped
op-amps A and B, each a non-inverting amplifier of its own input; R2 from each output to its
feedback node, Rg between the two feedback nodes: Vout,diff = (1 + 2 R2/Rg) Vin,diff = 100 Vin,diff.
The issue suggests a chopped current-feedback IA; we chose this instead because its gain is a pure
resistor ratio (a CFIA's gain also carries the ratio of two transconductors, whose mismatch and
temperature drift eat into the +-1 % gain row) while keeping the property that matters for the
electrode, a gate-only input.

- **Input impedance.** The inputs see only MOS gates through the input chopper.  The loop holds
  each op-amp's feedback node at its input voltage, so when CH1 swaps the gates between the input
  and the feedback node, the gate capacitance is recharged only by the op-amp's residual error
  (tens of uV), not by the signal: the switched-capacitor resistance 1/(2 f_chop C_in) of a
  capacitively coupled chopper (tens of percent of loading on the 1.26 MOhm electrode) does not
  appear.  Left: gate-to-substrate and gate-to-folded-node capacitance and the switch junctions,
  ~0.3 pF per input by hand, 1/(2 pi 1 kHz 0.3 pF) ~ 500 MOhm.  Measured (amp_zin, chopped
  transient, tt 27 C): ~500 MOhm differential, i.e. ~0.25 % loading of the element.
- **Gain accuracy.** A ratio of counted units of one res_xhigh_po_0p35 (L = 8.5 um, 62.5 kOhm):
  Rg = 9 parallel strings of 2 units (13.9 kOhm), R2 = 11 units (687 kOhm): 1 + 22 x 9/2 = 100.
  Op-amp DC gain ~108 dB; the loop's finite bandwidth gives a magnitude error at 1 kHz that is
  second order in f/BW: (1 kHz / 20 kHz)^2 / 2 = 0.13 % (measured -0.11 .. -0.17 % over 45 runs).
- **CMRR.** Both op-amps act as followers for the common mode, so no common-mode current flows in
  Rg and R2/Rg mismatch does not turn common mode into a differential signal (a single difference
  stage would give CMRR ~ G/dR).  What converts is the two op-amps' follower errors: each feedback
  node lags its input by V_cm/A(f), and the difference 1/A_A - 1/A_B (gain mismatch) appears
  across Rg and is amplified by 100.  Static .ac with mismatch (seed 6): 125 dB at 10 Hz, 109 dB
  at 1 kHz, falling as A(f) falls; the chopped runs give 108-132 dB at 1 kHz.
- **Choppers in each op-amp.** CH1 (gates), CH2 (folded nodes X -> nfet cascode sources), CH3
  (pfet cascode sources -> pfet mirror drains).  The pair, the nfet sinks and the pfet mirror all sit
  inside the chopping: their offsets and 1/f noise leave as a 10 kHz square wave.  CH2/CH3 switch at
  low-impedance nodes (cascode sources), so demodulating does not slow the signal path.
- **Op-amp:** pfet pair 200/4 at 10 uA per side (tail 20 uA), nfet sinks 3 x 8/16 at 15 uA, nfet
  cascodes 80/4, pfet cascodes 60/4, pfet mirror 10/8 at 5 uA, nfet common-source second stage 4/3
  at 15 uA with a pfet load, Miller 9.8 pF MIM (70 x 70 um) + 28 kOhm nulling resistor (4 units of
  L = 1 um), and 2 pF MIM across each R2.  The R2 string's distributed substrate capacitance put a
  pole near 0.5 MHz inside the common-mode loop, which has feedback factor 1; without the capacitor
  the common mode rang up at 85 C (found by the gain bench: gain 87 at tt 85 C).  Unity-gain phase
  margin (open-loop bench, 694 kOhm + 5 pF load): 67 deg at 27 C, 52 at 85 C, 55 at -40 C.
- **Bias:** one pin IREF, 5 uA into an nfet diode.  Our choice over a drawn reference: the chip
  needs one reference current for the element's bias and the clock block anyway, and a pin lets the
  lab measure the amplifier with a known current.  The benches' ideal current source stands for that
  chip reference.  nfet/pfet mirrors give the tails and loads; cascode gates come from long
  diode-connected devices.  There is no degenerate state to start from (the current is forced);
  the start-up bench confirms it.

## Hand analysis against simulation (tt 27 C, 3.3 V)

| quantity | hand | simulated |
|---|---|---|
| pair gm (200/4 at 10 uA) | gm/Id 15: 150 uS | 149 uS (op point) |
| op-amp device noise: pair, sinks (gm3/gm1 = 0.42), mirror (0.13) | 2 x 4kT (2/3)/gm1 x 1.55 = (15.2 nV)^2 per op-amp; x sqrt 2 for two: 21.5 nV | static floor 26.8 nV (BSIM4's thermal noise above 2/3) |
| on-chip resistors (Rg dominates) | sqrt(4kT Rg) = 15.2 nV | 15.1 nV (linear minus kit .noise) |
| source 1 kOhm | 4.1 nV | added |
| in-band noise after chopping | sqrt(27^2 + 15^2 + 4^2) = 31 nV | 29.8 and 32.3 nV (two long-form runs, see below) |
| unchopped offset of one op-amp: pair 12/sqrt(800) = 0.42 mV, sinks 8.2/sqrt(384) x 0.42, mirror 12/sqrt(80) x 0.13 | sigma ~ 0.48 mV; output ripple ~ 100 x 0.48 mV x sqrt 2 ~ 70 mV | ripple 13-62 mV over seeds 1-8 (amp_ripple) |
| residual offset from the cascodes (below) | g_x/gm1 x sqrt 2 sigma(Vt,casc) x sqrt 2 op-amps = (0.52/149) x 0.65 mV x 1.4 ~ 3 uV sigma | sigma 2.74 uV (seeds 1-30), 4.1 uV (seeds 1-8) |
| charge-injection residual, 1 kOhm source | 2 f_chop R_s dq = 2 x 10 kHz x 500 Ohm x 0.2 fC ~ 2 nV | below the cascode term |
| charge-injection residual, element source | 2 x 10 kHz x 1.26 MOhm x 0.2 fC ~ 5 uV on top of the 1 kOhm spread | sigma 3.82 uV vs 2.74 uV (seeds 1-30) |
| PSRR | supply enters as a mismatch term and is chopped: ~100 dB | 96.1 dB worst of 30 seeds |
| -3 dB bandwidth | gm1/(2 pi Cm)/100 = 2.4 MHz/100 = 24 kHz | 20 kHz (static .ac) |
| supply | 2 x (20 + 2 x 5 + 15) + 5 + 3 x 5 (bias branches) = 110 uA | 110.3 uA |

### Offset after chopping: what is not chopped
A diagnostic run (one seed; mismatch switched off one device group at a time by raising only its
`mult`, which scales the mismatch term) put nearly all of the residual offset in the **cascodes**.
CH2 alternates which folded node X sits at which cascode source; a cascode Vt difference dV
therefore moves X1 - X2 by +-dV in step with the demodulator, and the conductance at X (sink and
pair gds, g_x ~ 0.5 uS) turns that into a current that the demodulator rectifies: an offset
g_x dV / gm1 that chopping does not remove.  The same holds for the pfet cascodes with the mirror.
Cascodes 40/4 and 60/4 with sinks 4/8: 24 uV |mean| + 3 sigma over seeds 1-12; sinks 8/16
(half the gds): 16 uV; nfet cascodes 80/4: 12.3 uV over seeds 1-8 (tt 27 C).  A longer pair (200/8) made it
worse (its gds rose, its gm fell) and was reverted.  Further steps not taken: larger cascodes
still, chopping the cascodes with the pair (nested chopping), or a ripple-reduction loop.

### Output ripple (decision: no ripple filter in the block)
The chopped op-amp offsets come out as a 10 kHz square wave of about gain x offset at the output
(amp_ripple: 252 mV peak at the worst of 30 Monte Carlo seeds, seed 23; 0.03 mV on the nominal
netlist).  No ripple-reduction measure is added, for these measured reasons (tt 27 C, 3.3 V,
seed 23, ideal clocks, `build/amplifier/ripple.py`-style runs recorded here):
- What follows the amplifier on the self-test chip is a synchronous readout of the element's
  response at the 1 kHz test frequency (the benches do the same: lock-in over whole 1 kHz
  periods).  10 kHz and its odd harmonics 30, 50 kHz ... are exact harmonics of 1 kHz, so a
  whole-period lock-in rejects them exactly: with the 252 mV ripple present, the 1 kHz gain of
  seed 23 read 100.51 at 5, 10 and 12 mV input (100.512 / 100.510 / 100.510: the ripple does not
  move it; the 0.65 % away from the nominal 99.86 is resistor-unit mismatch of that seed, not ripple).
- Headroom: at 12 mV peak input (1.2 V peak differential output) plus the ripple, the output
  spans -1.406 .. +1.426 V differential and the third harmonic is 0.016 % (nominal netlist, no
  ripple: 0.0146 %); the ripple costs about 0.25 V of the differential swing and no linearity at
  that level.
- A readout that does not demodulate over whole periods (a free-running ADC) must remove 10 kHz
  itself: >= 40 dB at 10 kHz (252 mV -> 2.5 mV, below 1 LSB of a 10-bit converter on 2.6 V) asks for
  about a 3rd-order 1.5-2 kHz low-pass, i.e. the anti-alias filter such an ADC needs anyway.  An
  output RC on this block would trade gain accuracy at 1 kHz (a first-order pole at 2 kHz costs 11 %
  of gain at 1 kHz) for only 14 dB at 10 kHz, and a ripple-reduction loop adds a third chopped
  path; neither is worth it for a synchronous readout.  The datasheet states this (section
  "Ripple at f_chop").

## Measured (long form, `datasheet.md`, 2026-12-16): clock block driving the switches (judged) and voltage-source clocks
Kit res_xhigh_po model; tt 27 C 3.3 V unless stated; three runs repeated with the stand-in because
the kit expression jumped to a non-physical solution (gain sf 27 C 3.3 V; Monte Carlo seed 2;
PSRR seed 4: see 'Operating point'); no stuck state in any run.

| figure | clock block | voltage-source clocks | conditions / runs |
|---|---|---|---|
| gain at 1 kHz | 99.825 (sf 85 C 3.0 V) .. 99.886 (fs -40 C 3.6 V) | 99.830 .. 99.887 | 5 corners x 3 temps x 3 supplies, 45 runs each |
| offset, 1 kOhm, |mean| + 3 sigma | 9.39 uV (mean -0.83, sigma 2.85, worst -6.34) | 8.70 uV (mean 0.47, sigma 2.75) | seeds 1-30 |
| offset, element source | 18.9 uV (seeds 1-6) | 21.9 uV (seeds 1-30) | information |
| CMRR 1 kHz, worst | 103.0 dB (seed 30) | 102.5 dB | seeds 1-30 |
| PSRR AVDD 1 kHz / AVSS 2 kHz, worst | 93.6 / 90.2 dB (seed 8) | not re-run (earlier: 96.1 / 99.0 dB, 30 seeds) | seeds 1-10 |
| noise 100 Hz-1 kHz (judged, with resistors 15.0 and source 4.1) | 30.8 nV/rtHz (amplifier devices 26.5; records 28.3 / 24.8 / 26.4) | 34.8 (devices 31.1; records 30.2 / 28.7 / 34.1) | 3 x 25 ms records each |
| noise, element source | 188.1 nV/rtHz | 188.8 | information |
| supply at 85 C, worst | 110.72 uA (I(AVDD) incl. shifters + 0.30 uA divider) | 110.41 uA (no clock domain) | 5 corners at 3.3 V |
| input impedance | 490 MOhm | 514 MOhm | nominal |
| ripple at 10 kHz | 319 mV (MC worst, seed 8); 0.18 mV nominal | 250 mV; 0.03 mV nominal | seeds 1-30 |
| start-up | outputs settled <= 105 us; VBP within 1 mV 552-592 us | (earlier: 95 us) | 10 us / 1 ms ramps, clocks before/after |
| fast divider vs transistor-level divider | worst edge difference 0.41 ns (ff), all 15 agree (tol 0.5 ns) | | 5 FET corners x 3 temps, DVDD 1.8 V |

The noise with the clock block (30.8) and with voltage-source clocks (34.8) differ by less than the
spread of single records (24.8-34.1): the clock block does not raise the in-band noise.  The larger
nominal ripple with the clock block (0.18 vs 0.03 mV) is the shifters' supply current through the
package model; the 10 kHz ripple is outside the band and rejected by the whole-period readout.
Run times (wall, machine shared with up to 7 other sessions, load 10-15, inflated): long form with
the clock block about 70 min on 3+1 simulators; the voltage-source column about 25 min on 4; one
1.2 ms clock-block gain run (kit resistor) 40-90 s, 25.2 ms noise record ~25 min.

## Planted faults (tests/test_amp_faults.py), tt 27 C 3.3 V
- Demodulator a quarter period late: gain 35.2 (row 99-101 fails); Monte Carlo seeds 1-3: the
  outputs' common mode sits at 1.41 V instead of 1.2 V (the op-amps have lost their DC loop gain),
  which the offset measure reports as "no offset figure" (infinite), so the offset row fails.
- Demodulator inverted: positive feedback, both outputs at 3.3 V: gain 0.0; offset row fails the
  same way.  (Before the common-mode check was added, this case printed 0.17 uV and passed: a
  differential offset alone cannot see two outputs stuck at the same rail.)
- Rg units 3 % long / short: gain 96.98 / 102.93, gain row fails.
- Malformed netlist (unknown device model), empty schematic, tolerances ngspice cannot meet
  ("timestep too small"), a timeout, and a table that stops before tstop: each a SimulationError
  naming the deck, the tag and the file.

## Clocks (for the clock block, Release 4b)
- Input chopper CH1: PH1 straight, PH2 crossed, **break-before-make** (the input and the feedback
  node must never be shorted through the switches).  Benches: 10 ns edges, 100 ns non-overlap.
  Measured need (Monte Carlo seeds 1-3, tt 27 C, offset in uV): non-overlap 20 ns / edges 5 ns:
  1.92, -3.51, 2.40; 50 ns / 20 ns: 1.98, -3.50, 2.36; 100 ns / 10 ns: 1.90, -3.57, 2.41.  So any
  non-overlap from 20 to 100 ns and edges from 5 to 20 ns do; the switches sit on ~1.2 V nodes with
  both devices of each transmission gate on by ~2 V of overdrive.
- Demodulators CH2/CH3: **make-before-break**, complementary: PHD1 = PH1, PHD1B = PH1B,
  PHD2 = PH1B, PHD2B = PH1.  They switch current-carrying folded nodes, which must never float
  (a floating folded node slews 10 uA into ~0.5 pF = 20 V/us).  This is why the block has its own
  PHD pins; the clock block can drive them from its PH1/PH1B lines.
- Clock pin loads: `datasheet.clock_load()` integrates each clock source's current over a steady
  chopping period (charge drawn while high / 3.3 V), long-form run, tt 27 C: PH1 13, PH1B 9,
  PH2 12, PH2B 8, PHD1 18, PHD1B 84, PHD2 19, PHD2B 19 fF (an earlier sizing gave up to 190 fF on
  PHD1B).  A driver sized for 0.2 pF per pin with 5-20 ns edges covers them.

## Operating point: the stuck Monte Carlo seed (issue 10, found and fixed in the bench)
Reproduced (kit res_xhigh_po, tt 27 C 3.3 V, voltage-source clocks, DC start as before): seeds 1-10
in one ngspice process (`setseed N; reset; tran` per seed, as the long form groups them): seed 10
ends with the outputs' common mode at -0.45 V and I(AVDD) = -2.43 mA (current flowing back into the
supply); seeds 1-9 are normal.  Its initial transient solution (build/scratch, `print all`): feedback
nodes FBP/FBN at 4.78 / 4.25 V on a 3.3 V supply, R2 string nodes at -140 .. +488 V, both op-amp
outputs at AVDD, OUTP -0.97 V.  It is not a state of the circuit:
- energy: VDDS absorbs 2.44 mA x 3.3 V = 8 mW while the only other sources deliver 0.05 mW (VCM,
  45.8 uA at 1.2 V; the clock sources drive gates, 0 A); a circuit of passive kit devices cannot
  push 8 mW into its supply.  The kit's res_xhigh_po body is an expression in |V(t1,t2)| and the
  body-to-substrate voltage; at hundreds of volts (far outside its fitted range) it stops being a
  passive resistor, and Newton's method from the `.nodeset` guess converges onto that solution;
- the same seed and the same netlist give the physical state by `op` (source stepping: outputs
  1.14 / FBP 1.199 V, I(AVDD) 110.1 uA), and by a transient power-up: with AVDD and IREF ramped from
  0 V in 5 us (T_RAMP), seeds 1, 2, 3, 10 in one process give 1.868, -3.535, 2.394, 0.759 uV,
  outputs' common mode 1.19999 V, I(AVDD) 108.7-110.2 uA.  Seeds 1-3 equal the DC-start values
  (1.868, -3.535, 2.394 uV, README 'Resistor model') to 0.005 uV, so the power-up changes nothing else;
- no CMFB or bias latch is involved (both op-amps' common mode is set by the followers' feedback,
  the bias is forced by IREF): the circuit has no second physical state to stick in, which the
  start-up bench (10 us and 1 ms ramps, clocks before/after) and every power-up run here confirm.
Fix (bench): every chopped bench with the 1 kOhm source now powers up (tb/chopped.spice: AVDD and
IREF ramp from 0 V in T_RAMP = 5 us; the window still starts at 0.2 ms), so the transient starts
from the unique all-off state and cannot reach the non-physical solution.  Exception: the element as
source keeps the DC start (a fractional-order element recharges the input through a power-law
response far slower than 0.2 ms: seeds 1-3 after a power-up still had the outputs' common mode at
1.143 V and 285-1329 uV of apparent offset); its runs are checked for a stuck state like the others.
Every gain and Monte Carlo run is checked (outputs' common mode within 0.1 V of the input common
mode) and the datasheet lists any stuck run ("Stuck states"); see the long form for the count.
The static .noise / .ac decks keep source stepping (their operating points were never stuck).

The power-up does not remove the expression's spurious solutions altogether.  In the long form with
the clock block, the gain run at sf 27 C 3.3 V (kit resistor) ended with OUTN at -1.03 V, OUTP at
3.27 V (gain 0.07): at t = 4.832 us, during the supply ramp, OUTN stepped from +0.76 V to -1.05 V in
5 ns.  The output node carries 5 pF and the output stage 15 uA (3 V/us at most), so a 1.8 V step
in 5 ns is 100 times faster than the circuit can move: a Newton step onto another solution of the
expression, not a circuit state.  The same run with the stand-in resistor (99.858) and with
voltage-source clocks and the kit resistor (99.861) is normal.  Hence the rule in
characterise.gain / mc: a kit-model run whose outputs' common mode is off by > 0.1 V is repeated
with the stand-in (same deck, seed, clocks, corner); it counts as stuck only if that run sticks too,
and the datasheet lists every repeated run.

## Lab 04 (labs/04)
Handout (chopping, charge injection through the electrode's impedance, noise folding), stub
(pins only), grader on the hardened machinery (cpelab.grading Limits/require/fresh_dir/check_logs,
cpelab.netlist_filter on the schematic before xschem and on the netlist, kit-device check): pins,
kit devices only (a non-kit netlist is never simulated), amp_gain (tt 27 C) and amp_offset (seeds
1-4) with this block's own benches (stand-in resistor, voltage-source clocks).  Proofs
(tests/test_lab04_proof.py): the reference passes (4 tests); the stub fails (no device); the
demodulator on the other phase fails gain and offset; Rg units 3 % long fail gain; an amplifier of
two VCVS op-amps and ideal resistors fails the kit check and is not simulated.

## Benches and their lengths
- Every chopped window starts at 0.2 ms (the closed loop's time constant is 5-10 us; the
  operating point is computed with the clocks in phase 1) and lasts 1 ms = one period of 1 kHz and
  ten chopping periods, so the 1 kHz lock-in rejects the ripple and its harmonics exactly and the
  window mean is the offset.  A 1.2 ms chopped run takes 7-12 s alone.
- Monte Carlo: `setseed N; reset; tran` per seed in one ngspice process, seeds split over 3
  processes; every device has per-instance mismatch (combined library *_mm parameters), switches
  included.  A 0.1 V, 1 kHz common-mode sine rides in the same run (its window mean is zero; a
  check at one seed gave the same offset with 10, 30 and 100 mV of it), so offset and CMRR come
  from one run.
- PSRR needs mismatch (a matched differential path rejects the supply exactly): 10 mV at 1 kHz on
  the AVDD source and 10 mV at 2 kHz of ground bounce in the AVSS return, each through 2 nH +
  0.1 Ohm (a ~2 mm bond wire and its pin/bond resistance).
- Noise: static .noise (switches held) twice, with the linearised resistor (thermal noise on) and
  with the kit model (no resistor noise in ngspice), so the resistors' share is known; the amplifier
  device PSD is fitted as white + 1/f; trnoise sources (NT = 2 us, one per op-amp carrying half
  the PSD) in series with each op-amp's + gate, i.e. after the input chopper; 20 ms (CI) or 100 ms
  (long) chopped and static transients; Welch with 10 ms Hann segments (100 Hz bins) over
  100 Hz-1 kHz.
- Start-up: AVDD ramps in 10 us and in 1 ms, clocks running from 0 or starting 0.2 ms after the
  ramp; IREF and the input common mode ramp with the supply (on a chip they derive from it).  On the
  1 ms ramp the outputs are undefined until AVDD passes ~1.8 V (they overshoot to ~1.75 V, plot
  startup.png), then follow the rising common mode; every case ends at 1.2 V with no stuck state.
- Gain: 3.0/3.3/3.6 V x -40/27/85 C x tt ss ff sf fs (long form, 45 runs); CI: tt 27 C 3.3 V,
  ss -40 C 3.0 V, ff 85 C 3.6 V.  Skew labels, measured (tb/skew.spice: Id of a 10/1 nfet and
  pfet at 1.65 V relative to tt): sf = nfet 1.162, pfet 0.761 (fast nfet, slow pfet); fs = nfet
  0.848, pfet 1.268 (slow nfet, fast pfet); ss 0.916/0.861, ff 1.088/1.151.

## Resistor model (stand-in and kit)
`models.py` asks cpelab.models for the trimmed model file (pfet and nfet g5v0d10v5 kept, plus the
clock block's thin-oxide FETs when it is in the bench); the stand-in is cpelab.models' option
`rlin` (moved there from this folder; the model text is identical but for its header line): the
res_xhigh_po body's voltage-dependent expression replaced by its value at zero volts across the
unit and 1.2 V from the body (the units' bias here), temperature law on the instance (tc1/tc2 of
the card).  Which bench uses which (benches.LINEAR_R, set by datasheet.collect):
- kit model: the long form (committed datasheet.md): gain over corners, offset/CMRR Monte Carlo,
  PSRR, start-up, the noise transients (a transient has no device noise; only trnoise sources).
  A kit-model run that jumps to a non-physical solution (README 'Operating point') is repeated with
  the stand-in (characterise.gain / mc) and the datasheet names every such run.
- stand-in: the CI short form and the proofs (tests/test_amp_*.py, lab 04 grader): ~3x faster.
- noise: the static .noise runs both; the noise figure takes the resistors' share from the
  stand-in (4kT/R), because ngspice gives the kit's expression-valued body no thermal noise at all:
  the conservative choice.
Agreement at tt 27 C, 3.3 V (`characterise.res_compare`, seeds 1-3, ideal clocks): gain 99.863537
(stand-in) vs 99.863518 (kit), 2e-7 relative; offsets (uV) seed 1: 1.898 vs 1.868, seed 2: -3.573
vs -3.535, seed 3: 2.415 vs 2.394, largest difference 0.038 uV.  Stated error of the stand-in:
< 1e-4 relative in gain and < 0.2 uV in offset, checked in CI on seed 2 (tests/test_amp_models.py,
which also plants a 1 % Rg ratio error on the stand-in side and sees the check fail).  Why the
stand-in agrees so closely: every gain resistor is the same unit, so the model's value cancels in
R2/Rg; the |V| term of the expression (< 10 mV per unit here) is what the stand-in drops.  Run
time: a 1.2 ms chopped run took ~7 s with the stand-in and ~22 s with the kit model (2 in
parallel, shared machine).  `.option klu` stopped one Monte Carlo transient at a clock edge
(timestep too small); the benches use the default sparse solver.

## Clock block (Release 4b) driving the switches (issues 10 and 11)
`benches.CLOCK_SOURCE` chooses `$CLOCKS` of tb/chopped.spice: "ideal" (voltage sources), "block"
(the default of the datasheet) or "block-xspice".  "block": the clock block's `chop_clk` (its drawn
1.8 -> 3.3 V level shifters with the non-overlap, at transistor level, blocks/clocks netlist) on the
bench's AVDD pin (after the package model), its DVDD 1.8 V through 2 nH + 0.1 Ohm, PHD1 = PH1,
PHD1B = PH1B, PHD2 = PH1B, PHD2B = PH1 through 0 V sources (the inverted-demodulator fault swaps
them).  The divider is the XSPICE fast model of blocks/clocks, replayed:
- Why a replay: in line, every digital event of the XSPICE divider (each MCLK edge and each
  flip-flop/gate output, 1.28 MHz) forces an analog time point and restarts the step growth of the
  whole amplifier: a 1.2 ms gain run (tt 27 C, stand-in resistor) had 63k time points and took
  155 s (88 s alone); replayed, 11.6k points and 19-25 s (ideal clocks: 10 s).  Making MCLK a
  digital oscillator (d_osc) instead of a PULSE did not help (the events remain).
- What the replay is: `blocks.clocks.fastmodel.replay_file` runs the fast divider alone (same MCLK
  1.28 MHz from 1 us, RSTB released at 0.6 us + the bench's clock delay; a digital-only deck, 0.4 s
  for 1.2 ms) and writes a `chop_div` subcircuit whose PH1/PH2 are PWL sources through the recorded
  dac_bridge ramps.  The fast model has no input from the analog side (fixed output levels, no
  supply current), so its waveform is the same in any bench.  Checked at chop_clk level
  (tests/test_amp_clockpath.py, tt 27 C, 70 master periods): every PH1/PH1B/PH2/PH2B edge of the
  replay within 0.0065 ns of the fast divider in line; a fast model shifted by 50 ps fails that
  check (0.056 ns).  In the amplifier (tt 27 C, stand-in): gain 99.86126 replayed vs 99.86118 in
  line, I(AVDD) 110.27045 vs 110.27045 uA, offset -0.778 vs -0.712 uV (nominal netlist).
- The fast divider against the hd cells at transistor level: blocks.clocks.benches.compare_fast at
  every FET corner and temperature the benches use (long form, datasheet section "The fast divider
  against the transistor-level divider").
- Supply boundary: the amplifier's AVDD pin feeds the amplifier and the clock block's 3.3 V shifters
  and non-overlap drivers: I(AVDD) of every run includes them.  The divider runs from DVDD 1.8 V;
  its XSPICE model draws nothing, so the long form adds the divider's DVDD current and MCLK input
  charge from the clock block's transistor-level runs (the largest row of blocks/clocks/datasheet.md:
  ff 85 C, DVDD 1.98 V, 0.267 + 0.031 uA; an upper bound for the 1.8 V of the benches).
- Which benches: long form, every chopped bench with the clock block (judged), and the same set with
  voltage-source clocks as the comparison column; the information benches with the block take fewer
  seeds (element source 1-6, PSRR 1-10).  CMRR at 50 Hz (20 ms per seed, ~5 min each even with the
  resistor stand-in) is its own run, seeds 1-30 with the clock block and the stand-in:
  `python -m blocks.amplifier.cmrr50` writes `cmrr50.md`.  CI: the
  gain (3 corners) and the offset/CMRR Monte Carlo (seeds 1-3) with the clock block, the rest with
  voltage-source clocks; the inverted-demodulator fault is planted through the clock block
  (tests/test_amp_faults.py) and fails gain and offset.

### Noise with the clock block: the 33.5 vs 14.7 nV/rtHz of the 4 ms runs
Measured (kit resistor, tt 27 C, trnoise sized from the static .noise, 4.2 ms, 2 ms Hann segments,
power-up bench; build/scratch):
- with every trnoise source at zero, the 100 Hz-1 kHz band of the output is 3.6e-6 nV/rtHz with the
  clock block and 2.3e-6 with voltage-source clocks (1.3e-6 with the old DC start): clock
  feedthrough, the shifters' edges and the ripple put nothing into the band.  (A transient has no
  device noise: the shifters' own noise cannot appear in it at all.)
- the same deck run twice gives two different noise records from the first time step: trnoise is
  not reproducible in this ngspice (tried `setseed` with and without `reset`, `.option seed`,
  `set rndseed` in .spiceinit, one OpenMP thread).  So "same seed 5" compared two unrelated records.
- a 4 ms record with 2 ms segments has two bins in the band (500 Hz, 1 kHz) and three segments:
  about 10 degrees of freedom, i.e. +-45 % in power per estimate.  Re-run now, the same pair of
  benches gave 22.7 (clock block) and 30.4 (voltage-source clocks): the order reversed.
So the difference was the estimator, not the circuit.  Fix (bench): the judged noise comes from
several independent records averaged (`noise_tran_pair(reps=...)`; long form 3 x 25 ms with 10 ms
segments, 100 Hz bins, with the clock block), each record's own figure printed beside the average.

## Post-layout (issue 12, Release 4c): `postlayout.py`, `postlayout.md`, `postlayout_rc.md`
The amplifier's own chopped benches (characterise.gain / mc / psrr / noise_static) on the netlist
extracted from its layout (placement.py, shared sign-off flow), with the **clock block driving the
switches** in every chopped run, CI and long form alike (`benches.clock_source("block")`: the drawn
level shifters and non-overlap at transistor level from the amplifier's AVDD pin, the divider as the
replay of its XSPICE model), beside the same runs on the schematic with the same clocks (pre).
Rows: amp_gain_post, amp_offset_post, amp_cmrr_post, amp_psrr_post, amp_noise_post,
amp_supply_post (the limits of amp_gain ... amp_supply), amp_area (information).
- Offset and CMRR come from the same Monte Carlo runs (0.1 V common-mode sine at 1 kHz); a stuck run
  fails both rows.  A kit-resistor run that lands on a non-physical solution of the resistor
  expression is repeated with the stand-in and named in the report (section 'Operating point').
- Noise: the static .noise method (`postlayout.noise_figure`): chopping leaves the amplifier
  devices' white floor (characterise.fet_fit on the kit-resistor run), plus the on-chip resistors
  (stand-in run minus kit run) and the 1 kOhm source; the same method on the schematic is printed
  beside it.  On the schematic it gives 31.0 nV/rtHz against 30.8 from the long form's 3 x 25 ms
  chopped transient records (tt 27 C), so it is a fair cheap stand-in for CI; the transient records
  are not run post-layout.
- Supply: I(AVDD) + I(DVDD) of the gain runs (the shifters draw from AVDD) + the divider's
  transistor-level 0.298 uA, as amp_supply (until now the post figure was the amplifier alone with
  voltage-source clocks; spec row condition updated).
- Forms: CI (`make amplifier-pex`, tests/test_amp_layout_proof.py): C-only, stand-in resistor, tt 27 C
  3.3 V gain, Monte Carlo seeds 1-4, PSRR seed 1, static noise pre and post; every bench of a view runs
  side by side (`postlayout.run_parallel`).  Long: `make amplifier-postlayout-long` (C-only,
  `postlayout.md`) and `make amplifier-pex-rc-long` (R+C, `postlayout_rc.md`; the pre runs are the
  C-only form's, reused with `--reuse`): kit resistor, tt ss ff sf fs x -40/27/85 C at 3.3 V plus
  ff 85 C 3.6 V and ss -40 C 3.0 V, Monte Carlo seeds 1-30, PSRR seeds 1-10, 5 simulators
  (`--workers 5`, CPELAB_JOBS=5).

Measured 2026-12-16 (kit resistor model, clock block; pre = schematic, the same runs for both reports):

| figure | pre | post C-only (`postlayout.md`) | post R+C (`postlayout_rc.md`) | conditions / runs |
|---|---|---|---|---|
| gain at 1 kHz | 99.829 .. 99.884 | 99.815 (sf 85 C) .. 99.875 (fs -40 C) | 99.832 .. 99.888 | 17 corners (5 FET corners x -40/27/85 C at 3.3 V, ff 85 C 3.6 V, ss -40 C 3.0 V) |
| offset \|mean\| + 3 sigma (amp_offset_post, <= 20 uV) | 9.39 uV (mean -0.83, sigma 2.85, worst -6.34) | 17.36 uV (mean -6.35, sigma 3.67, worst -13.47): PASS | **20.28 uV (mean -9.74, sigma 3.51, worst -16.31): FAIL** | tt 27 C 3.3 V, 1 kOhm source, seeds 1-30 |
| CMRR 1 kHz worst (>= 80 dB) | 103.0 dB | 97.8 dB | 92.7 dB | same Monte Carlo runs |
| PSRR AVDD 1 kHz worst (>= 80 dB) / AVSS bounce 2 kHz | 93.6 / 90.2 dB | 89.8 / 86.9 dB | 88.4 / 90.3 dB | tt 27 C, seeds 1-10 |
| noise 100 Hz-1 kHz, static method (<= 60 nV/rtHz) | 31.0 (devices 26.8, resistors 15.0, source 4.1) | 31.5 (26.7, 16.3, 4.1) | 31.7 (27.1, 16.0, 4.1) | tt 27 C 3.3 V |
| supply, worst (<= 200 uA) | I(AVDD) 110.61 uA | 110.94 uA (ff 85 C 3.6 V, I(AVDD) + I(DVDD) + 0.298 uA divider) | 110.96 uA | 17 corners |
| offset of the nominal netlist (no mismatch) | -0.04 .. -0.89 uV | -1.53 (ss -40 C 3.0 V) .. -12.20 uV (ff 85 C 3.6 V); tt 27 C -7.03 | -5.37 .. -16.49 uV (sf -40 C); tt 27 C -10.44 | 17 corners |
| 10 kHz ripple, nominal netlist | 0.01 .. 0.18 mV | 1.81 .. 3.92 mV | 1.87 .. 3.71 mV | 17 corners |
| input impedance | 443 .. 562 MOhm | 390 .. 433 MOhm | 388 .. 424 MOhm | 17 corners |
| kit-resistor runs repeated with the stand-in | gain sf 27 C; MC seed 2; PSRR seed 4 | none | gain sf -40 C 3.3 V | no stuck run left in any view |

CI form (C-only, stand-in, tests/test_amp_layout_proof.py under `taskset -c 2,3`): gain 99.850,
supply 110.59 uA, offset seeds 1-4 -7.33 / -4.76 / 0.91 / -4.45 uV (\|mean\| + 3 sigma 14.29 uV),
CMRR worst 98.7 dB, PSRR seed 1 101.3 dB (AVSS 93.3), noise 31.5 nV/rtHz (pre 31.0), all PASS.
Run times: extraction C-only 12 s, R+C 34 s; long form C-only 27 min (pre 10, post 16 min), R+C post
15 min, 5 simulators, machine shared (load 7-12); one post-layout chopped run with the clock block
and the kit resistor 80-110 s (C-only) and ~90 s (R+C) against ~50 s on the schematic.

**Why the post-layout offset grows with the clock block (and fails the row on R+C).**  The layout
moves the nominal offset to about -1.5 uV with voltage-source clocks of 100 ns non-overlap (the
earlier report), but to -7.0 uV (C-only, tt 27 C) and -10.4 uV (R+C) with the clock block, and that
shift is the Monte Carlo mean.  Diagnostic: `python -m blocks.amplifier.postlayout --nonoverlap-probe`
(C-only, stand-in, nominal netlist, tt 27 C 3.3 V), two runs on two extractions of the same layout:
voltage-source clocks with 100 ns non-overlap -1.36 / -1.50 uV (10 kHz ripple 0.86 / 0.85 mV); with
781 ns non-overlap, what the clock block delivers (one master period) -6.27 / -7.21 uV (2.42 / 2.58 mV);
the clock block -6.72 / -6.60 uV (2.79 / 2.72 mV).  So it is the long non-overlap (the input chopper
open for 2 x 781 ns per period) acting on the layout's asymmetric parasitics (B's tracks are longer,
layout/README 'Known weaknesses'); the schematic with the clock block stays at -0.9 uV.  Not fixed
here (the owners' choice): a shorter non-overlap in the clock block (clk_nonoverlap asks >= 50 ns; README
'Clocks': 20-100 ns measured fine on the schematic), or symmetric chopper and clock routing between A
and B.  Measured as a probe (blocks/clocks/nov_probe.md): the divider at N = 10 and MCLK
10.24 MHz (97 ns non-overlap) gives a C-only nominal offset of -1.08 uV (N = 7: -7.10) and an R+C
seeds 1-4 |mean| + 3 sigma of 8.24 uV (N = 7: 16.87); not adopted in this session.  At other corners the nominal offset is larger still (C-only up to -12.2 uV at ff 85 C 3.6 V,
R+C -16.5 uV at sf -40 C); amp_offset_post is specified at tt 27 C, and no Monte Carlo ran elsewhere.

**Numerical scatter between extractions.**  Magic writes the coupling capacitors of the same layout
in a different order on each extraction (the sorted netlists are identical); ngspice's matrix order
and rounding then differ and a chopped transient ends elsewhere within: nominal offset -6.60 vs
-7.17 uV, Monte Carlo seeds 1-4 |mean| + 3 sigma 14.29 vs 14.18 uV, CMRR worst 98.7 vs 99.9 dB, PSRR
seed 1 101.3 vs 92.2 dB (an input-referred 0.09 vs 0.25 uV), gain 99.850 vs 99.849 (C-only, stand-in,
tt 27 C; two builds).  The same deck re-run gives identical results (checked on 2 and 6 cores).
The R+C offset FAIL is not that scatter: the Monte Carlo (seeds 1-30, tt 27 C, kit resistor, clock
block) re-run on a second R+C extraction (other internal node names and order) gave every seed's
offset within 0.14 uV of the first (mean difference 0.003 uV), |mean| + 3 sigma 20.35 against 20.40 uV
over the 29 seeds both runs have.  In that second run the ngspice process of seeds 25-26 stopped at
seed 26 with "timestep too small" (0.30 ms, node vd2b#branch): a long form can abort on an R+C
extraction; not fixed (the first extraction ran all 30).

Planted faults (CI, tests/test_amp_layout_proof.py; each in a copy of the C-only extracted netlist,
kit devices only, `postlayout.FAULTS`), tt 27 C 3.3 V, stand-in, clock block:
| fault | row | measured | hand estimate |
|---|---|---|---|
| op-amp A's Miller MIM (70 x 70 um) drawn twice | amp_cmrr_post >= 80 dB | 67.6 dB (seed 1): FAIL | A's GBW halves: \|1/A_A - 1/A_B\| ~ 5e-4 at 1 kHz -> 66 dB |
| 70 x 70 um MIM (9.8 pF) from AVDD onto FBP | amp_psrr_post >= 80 dB | 67.7 dB (seed 1; AVSS 93.1 dB): FAIL | 2 pi 1 kHz 9.8 pF 10 mV x 687 kOhm / 100 = 4.2 uV -> 67.5 dB |
| INP through 8 res_xhigh_po units (500 kOhm) | amp_noise_post <= 60 nV/rtHz | 96.1 nV/rtHz (resistors 91.8): FAIL | sqrt(4kT 500 kOhm) = 91 nV/rtHz |
| mis-sized Rg (layout fault, GDS) | amp_gain_post | 96.19 (voltage-source clocks: the ratio does not depend on them; 14 s instead of ~50 s) | 96.3 |
Beside them `test_verdicts_fail_on_out_of_limit_values` feeds each new verdict a value beyond its limit
(CMRR 79 dB, PSRR 79 dB, noise 61 nV/rtHz) and a stuck Monte Carlo run (CMRR row fails).
CI time of tests/test_amp_layout_proof.py under `taskset -c 2,3`, fresh tree each time, before -> now:
110 -> 250 s (+140 s; 5 long-form simulators of this work on the other cores) and 74 -> 251 s
(+177 s; cold build, load 5-9 from other sessions); a warm tree 211 s.  The post-layout rows' set-up
went from 30-36 s to 113-146 s: a post-layout chopped run with the clock block takes ~45-50 s against
~12-14 s with voltage-source clocks under 2 cores (3.5-4x), and CI needs six (gain, Monte Carlo seeds
1-4, PSRR seed 1: three rounds on two cores); the three circuit faults add 40-53 s (two chopped runs
side by side and two .noise runs); the mis-sized Rg run is unchanged (12-16 s).  Running the two
fault transients with voltage-source clocks, as the Rg fault does, would save about 35 s.

## Not done / not proven yet
- Post-layout: amp_offset_post FAILS on the R+C extraction (20.28 uV, tt 27 C, seeds 1-30; 20.35 on a
  second extraction) and has 2.6 uV of margin on C-only (17.36 uV): the clock block's 781 ns
  non-overlap on the layout's asymmetric parasitics (section 'Post-layout'); no fix made.  One R+C
  Monte Carlo process stopped with "timestep too small" on a second extraction.  The post-layout noise row is the static
  .noise method, not chopped transient records.  Lab 05's grader (labs/05/conftest.py) still runs its
  post-layout benches with voltage-source clocks (its own form, not changed here).
- The clock block's divider in the amplifier's benches is its XSPICE model (replayed): licensed by
  the edge comparison at every FET corner x temperature used, at DVDD 1.8 V only.  The divider's
  supply current is added from the clock block's own transistor-level runs, not measured in the
  amplifier's benches.
- The kit resistor's expression still lands on non-physical solutions in a few runs; those runs use
  the stand-in (named in the datasheet).  The stand-in is checked against the kit model at tt 27 C
  in CI (gain, seed-2 offset), not at every corner.
- trnoise is not reproducible run to run in this ngspice, so the noise figure varies by a few
  percent between identical long-form runs (each record's figure is printed).
- Design targets not reached: noise (target 30 nV/rtHz) and 3-sigma offset (target 10 uV): see the
  datasheet; both limits are met.
- Clock load figures are charge per period / 3.3 V (what a driver must deliver), not a
  small-signal capacitance; the non-overlap/edge check used 3 seeds only.
