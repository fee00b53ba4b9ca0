"""CARELESS planted submission: the impedance level is 3 % off: every impedance divided by 1.03
(R / 1.03, C x 1.03), so |Z| is 3 % low and Ca 3 % high at every frequency, whatever the order a.
(Scaling only the capacitors moves Ca by 1.03**a, under 2 % for a < 0.67: that plant passed or failed
with the random hidden cases.)"""
from cpelab import ladder as _l
from cpelab.ladder import cpe_impedance  # noqa: F401


def synthesize(a, ca, band, n):
    lad = _l.synthesize(a, ca, band, n)
    k = 1.03
    return {"R": [r / k for r in lad.R], "C": [c * k for c in lad.C], "Rp": lad.Rp / k, "Cp": lad.Cp * k}
