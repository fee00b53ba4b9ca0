# Lab 07 - The course's order-1.5 low-pass filter (-30 dB/dec) around the element

## What you build
The design equations of the course's signed-off fractional low-pass filter (`blocks/filter/`, its
README, "Phase C"): a Sallen-Key-type section in which the element (Z = 1/(s^0.5 Ca), the course's
half-order capacitor) takes the place of the grounded capacitor, with a unity-gain buffer.

```
 IN --R1--+--R2--+-- X --[buffer, gain 1]-- OUT
          |      |                          |
          A    element                      |
          |    (X to GND)                   |
          +-------------C1-------------------+
```

The real element is not ideal at low frequency: at DC it is a resistance Rp (the ladder's termination,
about 2.7 MOhm, `blocks/element/sizing.md`) in parallel with its constant-phase part.

Edit `labs/07/stub/lpf.py` (or a copy of the `stub` folder) and implement:

- `closed_form(f, r1, r2, c1, ca, rp)`: H(j 2 pi f) = V(OUT)/V(IN) with an ideal unity-gain buffer and
  the element as Rp in parallel with 1/(s^0.5 Ca); `rp=None` means an ideal element (no Rp).  Works on
  numpy arrays.
- `cutoff(r1, r2, c1, ca, rp)`: the -3 dB frequency of that closed form **relative to |H| at 100 Hz**
  (the definition of the course's row `flt_cutoff`).
- `design(fc, ca, rp, r_ratio)`: `{"R1": ..., "R2": ..., "C1": ...}` with R2 = r_ratio x R1, the
  no-peaking shape of question 4 and the cut-off (as `cutoff` defines it) at fc; `ValueError` with a
  message if fc, ca or r_ratio is not a positive number, if rp is neither None nor positive, or if
  fc is not above 200 Hz (the 100 Hz reference must lie in the pass band).

Use only the standard library, numpy and scipy in your file (it is graded in a sandbox with those).

## Derive first (in your report, by hand)
1. **Transfer function.**  Write the node equations at A and X (buffer ideal: V(OUT) = V(X), no input
   current) with the element's admittance Y(s), and solve for H(s).  Show that H depends on Y only
   through one product and write it compactly.  Then put Y = Ca s^0.5 (no Rp) and bring H into the
   form a/(s^1.5 + b s^0.5 + a): what are a and b in R1, R2, C1, Ca?  Which coefficient does Ca
   not enter?
2. **Asymptotes.**  What are |H| and its phase far above the cut-off (slope in dB/dec, phase in deg)?
   Write the ratio of the next term of the denominator to the leading one: how does it fall with f?
   Compare with a cascade of a half-order R-element section and a first-order RC section
   (1/(1 + (s tau_a)^0.5) x 1/(1 + s tau_b)): how does its error against the -30 dB/dec asymptote
   fall with f?  Which of the two can reach -30 dB/dec within a decade or two of its cut-off?
3. **The pass band with Rp.**  What is H(0) with the element as Rp || CPE?  Why is the course's
   cut-off row defined relative to |H(100 Hz)| and not as the absolute -3 dB point?  (Estimate the
   pass-band loss for R1 + R2 = 720 kOhm.)
4. **Shape and scale.**  Take a normalised denominator s^1.5 + b0 s^0.5 + a0 (w0 = 1 rad/s) and
   replace s by s/w0.  Derive how a and b must scale with w0 so that the shape of the response does
   not change.  Show that b/a^(2/3) does not depend on w0 (the grader checks your design by this
   number).  Paper `004_d95ecc5d8233f266.txt` quotes frequency-scaled coefficients for this form (its
   eqs. 13-14): compare its scaling of b with yours, and say what happens to the response (peaking?)
   if b is scaled as printed, for f0 = 100 Hz and for f0 = 2.3 kHz.
5. **The shape at alpha = 1.5.**  Evaluate the bracketed polynomials of that paper's eqs. 13-14 at
   alpha = 1.5 to get a0 and b0.  With your closed form: is there peaking?  Where does the -3 dB point of
   the ideal (no Rp) normalised response lie, as a multiple of w0?
6. **Design equations.**  Given a, b, Ca and k = R2/R1, solve your expressions of question 1 for R1,
   R2 and C1 (three equations, three unknowns; write them as formulas).  Then: with Rp present, the
   relative cut-off is no longer a fixed multiple of w0.  Write the one equation in w0 that `design`
   must solve, and say why it has exactly one root (how does the relative cut-off move with w0?).
7. **Numbers.**  For fc = 2.3 kHz, the element's measured Ca (`blocks/element/datasheet.md`, tt 27 C),
   Rp = 2.676 MOhm and R2/R1 = 0.4, compute R1, R2 and C1.  How many cap_mim_m3_1 units of
   28.72 x 28.72 um (about 2 fF/um^2) is C1, and how does its area compare with the element's?  How long
   are R1 and R2 in res_xhigh_po_0p35 (about 7.38 kOhm/um in the course's pinned library)?
8. **The buffer.**  The element node X sits at the series bias (0 to about 0.56 V DC), and the element's
   return is the substrate.  Why can a 0/3.3 V op-amp not serve as the buffer, and why does a pfet
   source follower with its body on its source?  In the stop band C1 connects A to OUT: with a buffer
   output resistance Rout, estimate the floor |H| ~ Rout/R1 for Rout = 1 kOhm.  At equal a and b, how
   does the choice R2/R1 = 0.4 instead of 1 change that floor, and at what price in C1?
9. **The tuning rows.**  The element's Ca moves with its series and bulk bias (the element's
   `elem_tune_series` >= 1.35 and `elem_tune_bulk` >= 1.10).  With R1, R2, C1 fixed, use your closed
   form to find the cut-off ratio for Ca x 1.30 and Ca x 1.10.  Compare with the rows `flt_tune_series`
   and `flt_tune_bulk` in `spec/spec.yaml`.
10. **The slope row's tolerance.**  The element's phase is specified as -45 +- 4 deg (`elem_phase`).
    What order is that, and how many dB/dec does it move the -30 dB/dec asymptote?  With your closed
    form of the question 7 design (with Rp), fit a straight line to |H| in dB over 10-100 kHz.  Argue the
    tolerance of `flt_slope` from these two numbers.  What slope does an integer-order capacitor in
    place of the element give?
11. **A mis-sized resistor.**  Someone sizes R1 with the other library's sheet resistance (5.71 instead
    of 7.38 kOhm/um): R1 is 1.29x too large.  By how much does the cut-off move (closed form)?  The
    row `flt_cutoff` spans the corners and temperatures: why does a design error of this size fail
    it at one of the extreme corners even though the error is smaller than the corner spread?

## How it is graded
`make lab07 SUBMISSION=path/to/your/folder` (or `pytest labs/07 --submission FOLDER`).  Your `lpf.py`
runs in a sandbox (no network, no files outside its folder, a wall-time and memory limit).  The grader:

1. Compares `closed_form` with its own on four cases (other R1, R2, C1, Ca, Rp, one ideal) from 10 Hz
   to 10 MHz, within 0.01 %, and checks that far above the cut-off (10 MHz-1 GHz, ideal element) the
   slope is -30 dB/dec +- 0.5 and the phase -135 deg.
2. Fits your `closed_form` of the signed-off design (its R1, R2, C1, the element's measured Ca and
   Rp) over the decade of the row `flt_slope` and judges it by that row (limits in `spec/spec.yaml`).
3. Compares `cutoff` within 0.5 % on the same four cases.
4. Runs `design` on four (fc, Ca, Rp, R2/R1) cases: R2/R1 as asked within 1 %, b/a^(2/3) of your values
   equal to the no-peaking shape's within 1 %, the cut-off of the result within 1 % of fc.
5. Puts your R1, R2, C1 for the signed-off case (2.3 kHz, the element's measured Ca, its Rp, R2/R1 =
   0.4: the values of `blocks.filter.design.sk_design`) into the course's transistor-level filter (the
   element, kit resistors, C1 as MIM units, the pfet follower; ngspice, the block's own AC bench) at
   the block's CI conditions: tt 27 C, hh -40 C and ll 85 C (the extreme cut-offs), source DC 0 V and
   0.7 V, bulk 0.9 V.  It judges the rows `flt_slope`, `flt_cutoff`, `flt_tune_series`,
   `flt_tune_bulk` and `flt_passband_gain` with the block's own verdicts: the rows' limits and
   definitions as written in `spec/spec.yaml`, over those three conditions.
6. Feeds bad input to `design` and expects a `ValueError` with a message.

A failure message names the case, the row or check, and the amount by which you missed.
