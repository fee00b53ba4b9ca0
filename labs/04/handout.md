# Lab 04: a chopper instrumentation amplifier

You design the first stage of a chopper instrumentation amplifier for the electrode-interface
self-test chip: gain x100 at 1 kHz, residual offset <= 20 uV, made of SKY130 kit devices only
(nfet/pfet_g5v0d10v5, res_xhigh_po_0p35, cap_mim_m3_1), at 3.3 V.  Its source is either a 1 kOhm
resistor or the course's fractional element (|Z| = 1.26 MOhm at 1 kHz, phase -45 deg), which stands
in for an electrode.  The amplifier rows of `spec/spec.yaml` (amp_*) are the specification.

## What you hand in
A folder holding `chopper_ia.sch` and `chopper_ia.sym` (xschem).  The symbol's pins, in this order:

    AVDD AVSS IREF INP INN OUTP OUTN PH1 PH1B PH2 PH2B PHD1 PHD1B PHD2 PHD2B

- IREF: 5 uA flows into this pin from the chip's reference (your only bias input).
- PH1/PH2: non-overlapping 10 kHz chopping phases (3.3 V), PH1B/PH2B their complements.
- PHD1/PHD1B/PHD2/PHD2B: the demodulator's phases.  The bench drives PHD1 = PH1, PHD1B = PH1B,
  PHD2 = PH1B, PHD2B = PH1 (complementary: make-before-break, for choppers inside the op-amp where
  a node must never float).
- The stub (`labs/04/stub/`) has the pins and the symbol; copy it and draw your circuit.

## How it is graded
`make lab NN=04 SUBMISSION=your_folder` (or `pytest labs/04 --submission your_folder`).  The grader
netlists your schematic with xschem, checks the subcircuit name and pin order, checks that every
netlist line is a kit device (an ideal op-amp, resistor, capacitor or controlled source fails and
is not simulated), and then runs the course's own chopped benches on your netlist (voltage-source
clocks with 10 ns edges and 100 ns non-overlap, 1 kOhm source, VCM 1.2 V, tt 27 C, 3.3 V):

- amp_gain: 5 mV peak at 1 kHz; gain by lock-in over one 1 kHz period after 0.2 ms.
- amp_offset: |mean| + 3 sigma of the input offset over Monte Carlo seeds 1-4 (per-instance
  mismatch in every device, switches included); a run whose output common mode is stuck away
  from 1.2 V has no offset figure and fails.

Every run has a time limit; a bench that does not converge fails with ngspice's message.  The
reference design is `blocks/amplifier/` (read its README after you hand in, not before).

## Questions (answer in a short note beside your schematic; numbers, not adjectives)

### Chopping
1. A pfet input pair of 200/4 um with A_VT ~ 12 mV um has what 1-sigma offset?  What offset does
   the specification allow, and so what suppression must chopping give?
2. Chopping moves the offset to f_chop at the output.  Why does the output then carry a square wave
   of about gain x offset at 10 kHz, and what, after your amplifier, removes it?  A readout that
   demodulates the 1 kHz response over whole 1 kHz periods: what does it do to 10 kHz, 30 kHz and
   50 kHz?  A readout that samples once per chopping period: what does it see?
3. Where in your op-amp is the output chopper (the demodulator)?  If it sits at the folded nodes,
   which devices' mismatch is NOT chopped, and how large is their contribution?
4. Swap the demodulator's phases (PHD1 <-> PHD2).  What happens to the loop's sign, the gain and
   the output common mode?  Predict it, then try it.

### Charge injection through the electrode's impedance
5. Each input switch injects a charge q at every clock edge, in alternating sign.  With a 1 kOhm
   source the charge leaves in nanoseconds; with the element as source it leaves through 1.26 MOhm
   (at 1 kHz; more at lower frequency).  Estimate the resulting input-referred DC offset as a
   function of q, f_chop and the source impedance, and say why it grows with f_chop.
6. Mismatch between the two input switches (width, threshold, clock edge timing) sets q's
   difference.  Which of these does your layout or sizing control, and how (dummies, half-size
   compensation devices, transmission gates)?
7. The amplifier's input impedance must not load the element: what input impedance do you need
   for < 1 % gain error with the element as source, and what does a chopped input with input
   capacitance C_in present instead (~1/(2 f_chop C_in))?

### Noise folding
8. The pair's thermal floor is ~11 nV/rtHz and its 1/f corner ~2 kHz.  After chopping at 10 kHz,
   what is left of the 1/f noise in 100 Hz-1 kHz, and why does the white noise NOT drop?
9. Noise above f_chop folds down when the chopper mixes with a square wave (odd harmonics 3f, 5f
   ... with weights 1/3, 1/5 ...).  If the amplifier's bandwidth were 10 x f_chop, by how much
   would the folded white noise raise the in-band floor?  What sets that bandwidth in your design?
10. The element's own thermal noise at 1 kHz (Re Z ~ 0.89 MOhm) is how many nV/rtHz?  Does the
    amplifier's noise matter with the element as source?

## Rules
Kit devices only in the cell; ideal sources belong in test benches.  Report only figures you
measured, with corner and seed.
