"""CARELESS planted submission: the impedance level is 3 % off (every capacitor 3 % too large)."""
from cpelab import ladder as _l
from cpelab.ladder import cpe_impedance  # noqa: F401


def synthesize(a, ca, band, n):
    lad = _l.synthesize(a, ca, band, n)
    return {"R": list(lad.R), "C": [c * 1.03 for c in lad.C], "Rp": lad.Rp, "Cp": lad.Cp * 1.03}
