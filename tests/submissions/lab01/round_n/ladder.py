"""CARELESS planted submission: rounds a non-integer section count instead of refusing it."""
from cpelab import ladder as _l
from cpelab.ladder import cpe_impedance  # noqa: F401


def synthesize(a, ca, band, n):
    lad = _l.synthesize(a, ca, band, max(1, int(round(n))) if n >= 1 else n)
    return {"R": list(lad.R), "C": list(lad.C), "Rp": lad.Rp, "Cp": lad.Cp}
