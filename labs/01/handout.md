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
`make lab01 SUBMISSION=path/to/your/folder` (or `pytest labs/01 --submission FOLDER`).

Your `ladder.py` runs in a sandbox, not in the grader: a separate process with its own temporary
folder (a copy of your folder), no network, an unprivileged user, 60 s of wall time and 2 GB of
memory for all calls together.  Nothing outside your folder is readable except the system, Python
with numpy/scipy, and the course repository (read-only).  The grader only reads the numbers your
functions returned.  A call that never returns is named in the message.

1. Checks `cpe_impedance` against 399 kOhm (10 kHz) and 1.26 MOhm (1 kHz) within 1 %, phase -45 deg,
   and other orders on arrays.
2. Runs your `synthesize` on the default case, on the practice cases of `tests/cases/lab01_cases.json`
   with N = 4 (a = 0.3/0.5/0.7, four bands; `LAB01_PRACTICE=all` grades the whole practice set, N = 3..6)
   and on 8 hidden cases drawn at grading time: a from 0.2 to 0.8, Ca from 1e-11 to 1e-6, bands from
   one to four decades wide starting between 10 Hz and 30 kHz, N between ceil(decades)+1 and
   ceil(decades)+3.  The seed is printed in the header and in every hidden-case failure
   (`LAB01_SEED=<seed>` reproduces a run).  A table of answers to the published cases does not pass.
   For each case: the section count must be the one asked; all values positive; the phase must stay
   within +-4 deg of -90 a over the whole band (for a = 0.5 the limit is the course specification row
   `elem_phase`, brief -45 deg +- 4 deg); the geometric-mean Ca over the band within 2 % of the
   target; |Z| within 15 % of the closed form everywhere in the band; for the default case within 5 %
   at 1 and 10 kHz.
3. Feeds bad input and expects a `ValueError` with a message: a <= 0 or >= 1, Ca <= 0, an empty or
   inverted band, N < 1 and a non-integer N (N = 2.5 must be refused, not rounded).

Why these tolerances (each from the method's own error; measured with the course's synthesis on 57
random cases, a 0.2-0.8, 1-4 decades, N 3-7):
- the phase limit is the specification; with N >= ceil(decades)+1 the method stays within 1.75 deg;
- Ca 2 %: scaling every R by k and every C by 1/k sets the geometric-mean Ca exactly on your own
  frequency grid; on the grader's 121-point grid it moves by <= 0.03 % (<= 0.16 % from a coarse
  10-points-per-decade grid), so 2 % is generous for a right method and refuses a level a few per cent off;
- |Z| 15 %: a ladder inside the phase limit still ripples in magnitude, up to 2.6x its phase error
  in radians; the method's worst was 10.2 %;
- default case 5 % at 1 and 10 kHz: the method's ripple there is +1.7 % and +1.4 %.

A failure message names the case, the frequency and the amount by which you missed.
