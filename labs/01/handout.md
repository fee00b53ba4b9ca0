# Lab 01 - Hand analysis and synthesis of a constant-phase element

## What you build
A function that synthesises an N-section RC ladder approximating the fractional capacitor
Z = 1/(s^a Ca) over a frequency band, and the closed form it is judged against.
The structure is the one of Fig. 1 in `000_7cc5fc3cb2cd4aaf.txt` (course references): a parallel
resistor Rp, a parallel capacitor Cp and N series R-C branches, all between the two terminals.
The course element is a = 0.5, Ca = 10 nF/s^0.5 over 1-100 kHz with N = 4.

Edit `labs/01/stub/ladder.py` (or a copy of the `stub` folder) and implement:

- `cpe_impedance(f, a, ca)`: the closed form; works on a float or a numpy array of frequencies.
- `synthesize(a, ca, band, n)`: returns `{"R": [...], "C": [...], "Rp": ..., "Cp": ...}` in ohm and
  farad, with exactly `n` branch resistors and capacitors.
- Bad input must raise `ValueError` with a message naming the cause: a <= 0 or a >= 1, Ca <= 0, an
  empty or inverted band, n < 1.

Hints. Place the branch time constants geometrically (one ratio `ab` between neighbours); for the
admittance to grow as w^a between the corners, resistors must shrink by (ab)^a and capacitors by
(ab)^(1-a) from one branch to the next; Rp and Cp continue those series past the two ends. Then
choose the spacing and the position of the corners to keep the phase flat over the band, and set
the impedance level (scale every R by k and every C by 1/k) so that Ca comes out right.

Before you code, check by hand: for the default case |Z| is 399 kOhm at 10 kHz and 1.26 MOhm at
1 kHz. Then answer in your report: by how much does Ca change when every capacitor in the ladder
is multiplied by k? What does that mean for a ladder whose capacitors are MOS gates tuned by a DC
bias, and for the band it must be designed for?

## How it is graded
`make lab01 SUBMISSION=path/to/your/folder` (or `pytest labs/01 --submission FOLDER`). The grader:

1. Checks `cpe_impedance` against 399 kOhm (10 kHz) and 1.26 MOhm (1 kHz) within 1 %, phase -45 deg,
   and other orders on arrays.
2. Runs your `synthesize` on the default case and on the generated cases in
   `tests/cases/lab01_cases.json` (other Ca, bands, a = 0.3/0.5/0.7, N = 3..6). For each case: the section
   count must be the one asked; all values positive; the phase must stay within +-4 deg of -90 a over the
   whole band (for a = 0.5 the limit is the course specification row `elem_phase`, brief -45 deg +- 4 deg);
   the geometric-mean Ca over the band within 10 % of the target; |Z| within 15 % of the closed form
   everywhere in the band; for the default case within 5 % at 1 and 10 kHz.
3. Feeds bad input and expects a `ValueError` with a message.

A failure message names the case, the frequency and the amount by which you missed.
