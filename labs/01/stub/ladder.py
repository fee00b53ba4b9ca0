"""Lab 01 - your submission.  Implement both functions; see ../handout.md.

Do not rename the functions or change their arguments: the grader calls them as written.
"""


def cpe_impedance(f, a, ca):
    """Closed-form impedance of the ideal element, Z = 1/((j 2 pi f)^a Ca).

    f: frequency in Hz (float or numpy array); a: order, 0 < a < 1; ca: pseudocapacitance in
    F/s^(1-a).  Returns a complex number (or array of the same shape as f).
    """
    raise NotImplementedError("cpe_impedance")


def synthesize(a, ca, band, n):
    """An n-section RC ladder (Rp || Cp || sum of n series R-C branches) approximating
    Z = 1/(s^a Ca) over band = (f_low, f_high) in Hz.

    Returns a dict: {"R": [R1..Rn] (ohm), "C": [C1..Cn] (F), "Rp": ohm, "Cp": F}.
    Raises ValueError for a <= 0 or a >= 1, Ca <= 0, an empty or inverted band, or n < 1.
    """
    raise NotImplementedError("synthesize")
