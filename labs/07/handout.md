# Lab 07 - A low-pass filter of order 1.5 (-30 dB/dec) with the course's element

## What you build
The design equations of the course's fractional low-pass (`blocks/filter/`, its README shows the
circuit): a half-order section (a resistor Ra into the element, Z = 1/(s^0.5 Ca), to ground), a
buffer that copies the element node, and a first-order section (Rb into a capacitor Cb to ground):

```
 IN --Ra--+--[buffer, gain 1]--Rb--+-- OUT
          |                        |
       element                    Cb
          |                        |
         GND                      GND
```

Edit `labs/07/stub/lpf.py` (or a copy of the `stub` folder) and implement:

- `closed_form(f, ra, ca, rb, cb)`: H(j 2 pi f) with an ideal element; works on numpy arrays.
- `cutoff(ra, ca, rb, cb)`: the -3 dB frequency of that closed form (pass band 0 dB).
- `design(fc, ca, cb)`: `{"Ra": ..., "Rb": ...}` for a -3 dB cut-off fc with **both section corners at
  the same frequency**; `ValueError` with a message if fc, ca or cb is not a positive number.

## Derive first (in your report, by hand)
1. The voltage divider of Ra and the element: write H_a(s) and show that it depends on Ra and Ca only
   through one time constant tau_a.  Where is the corner f_a (|term| = 1)?  What is |H_a| and its
   slope in dB/dec far above f_a, and its phase?
2. The first-order section H_b(s), its corner f_b; why the buffer is needed between the sections
   (what does Rb + Cb do to the element node without it, at 10 kHz?).
3. The whole filter: the asymptotic slope and phase; the frequency where the asymptote crosses 0 dB.
4. With f_a = f_b = f_p, write the equation for the -3 dB frequency as x = fc/f_p and solve it
   numerically (one number).  Then write Ra and Rb as functions of fc, Ca and Cb.
5. For fc = 5 kHz, Ca = 10 nF/s^0.5 and Cb = 11 pF, compute Ra and Rb.  How long is Ra in
   res_xhigh_po_0p35 (about 7.38 kOhm/um in the course's pinned library)?  What happens to the cut-off if
   you size it with 5.71 kOhm/um instead?
6. The real element is not ideal below about 1 kHz: at DC it is a resistance Rp (about 2.7 MOhm).  What
   pass-band gain does that give with your Ra?  Which way does it move the -3 dB point?
7. How fast does the filter approach -30 dB/dec?  Compute the slope of a straight-line fit to your
   closed form over one decade starting at 10 fc, 40 fc and 80 fc.  Why is it slower than for an
   integer-order filter?  (Hint: what does 1 + (j x)^0.5 look like at x = 100?)
8. The general fractional low-pass form a/(s^alpha + b s^(alpha-1) + a) is often quoted with
   coefficients scaled to a cut-off w0 (course reference `004_d95ecc5d8233f266.txt`, eqs. 12-14).
   Replace s by s/w0 in s^alpha + b0 s^(alpha-1) + a0 and derive how a and b must scale with w0.
   Check your result against the reference's eq. 14 and say what you find.
9. Why is this cascade used and not a Sallen-Key stage with the element as the grounded capacitor?
   Estimate the stop-band floor of a unity-gain Sallen-Key stage whose buffer has an output
   resistance of 5 kOhm, with R1 = 175 kOhm.
10. The element is specified only from 1 to 100 kHz.  With your closed form, fit the slope over
    10-100 kHz for fc = 5 kHz, then find the cut-off that would make that decade fit -28 dB/dec.  Where
    do f_a and fc then lie relative to the element's specified band, and what does the element's DC
    resistance do to the pass band there?  Argue where you would fit the slope row, and what the
    filter must then check about the element itself.

## How it is graded
`make lab07 SUBMISSION=path/to/your/folder` (or `pytest labs/07 --submission FOLDER`).  The grader:

1. Compares `closed_form` with its own on four cases (other Ra, Ca, Rb, Cb) from 10 Hz to 10 MHz,
   within 0.01 %, and checks the stop-band slope (-30 dB/dec +- 0.5) and phase (-135 deg) far above the corners.
2. Compares `cutoff` within 0.5 % on the same cases.
3. Runs `design` on four (fc, Ca, Cb) cases: both corners equal within 1 %, and the cut-off of the
   resulting filter within 1 % of fc.
4. Puts your Ra and Rb for fc = 5 kHz (the element's measured Ca, Cb = 10 pF + 1 pF load) into the
   transistor-level cascade (`blocks/filter`, ngspice, tt 27 C) and judges it on the cascade's limits
   (the phase-B values of the course's rows `flt_cutoff`, `flt_slope`, `flt_passband_gain`: absolute
   -3 dB point 5 kHz +- 15 % at tt 27 C, slope -30 +- 2 dB/dec fitted over 400 kHz-4 MHz, pass band -1.2..-0.6 dB).
   The course's own filter has since moved to a Sallen-Key-type section (`blocks/filter/README.md`);
   question 10 asks why.
5. Feeds bad input to `design` and expects a `ValueError` with a message.

A failure message names the case and the amount by which you missed.
