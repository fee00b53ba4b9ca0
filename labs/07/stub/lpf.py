"""Lab 07 - your submission.  Implement the three functions; see ../handout.md.

Do not rename the functions or change their arguments: the grader calls them as written.
Only the Python standard library, numpy and scipy are available when the grader runs this file.
"""


def closed_form(f, r1, r2, c1, ca, rp):
    """H(j 2 pi f) = V(OUT)/V(IN) of the order-1.5 section with an ideal unity-gain buffer.

    f in Hz (float or numpy array); r1, r2 in ohm; c1 in F; ca in F/s^0.5; rp in ohm: the element's
    DC resistance in parallel with its constant-phase part (None: an ideal element, no Rp).
    Returns a complex number or an array of the same shape as f.
    """
    raise NotImplementedError("closed_form")


def cutoff(r1, r2, c1, ca, rp):
    """The -3 dB frequency (Hz) of closed_form, relative to |H| at 100 Hz (the flt_cutoff row's definition)."""
    raise NotImplementedError("cutoff")


def design(fc, ca, rp, r_ratio):
    """R1, R2 (ohm) and C1 (F) for a cut-off fc (Hz, as cutoff() defines it) with R2 = r_ratio x R1 and
    the no-peaking order-1.5 shape of the handout (question 4).

    Returns {"R1": ..., "R2": ..., "C1": ...}.  Raises ValueError (with a message) if fc, ca or r_ratio
    is not a positive number, if rp is neither None nor a positive number, or if fc does not lie above
    the 100 Hz reference (fc > 200 Hz).
    """
    raise NotImplementedError("design")
