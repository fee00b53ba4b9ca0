"""Lab 07 - your submission.  Implement the three functions; see ../handout.md.

Do not rename the functions or change their arguments: the grader calls them as written.
"""


def closed_form(f, ra, ca, rb, cb):
    """H(j 2 pi f) of the filter with an ideal half-order element (Z = 1/(s^0.5 Ca)).

    f in Hz (float or numpy array); ra, rb in ohm; ca in F/s^0.5; cb in F (include the load).
    Returns a complex number or an array of the same shape as f.
    """
    raise NotImplementedError("closed_form")


def cutoff(ra, ca, rb, cb):
    """The -3 dB frequency (Hz) of closed_form (|H| = 1/sqrt(2); the pass band is 0 dB)."""
    raise NotImplementedError("cutoff")


def design(fc, ca, cb):
    """Ra and Rb (ohm) for a -3 dB cut-off fc (Hz) with both section corners at the same frequency.

    Returns {"Ra": ..., "Rb": ...}.  Raises ValueError (with a message) if fc, ca or cb is not a
    positive number.
    """
    raise NotImplementedError("design")
