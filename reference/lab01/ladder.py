"""Lab 01 reference solution: the course's own synthesis (cpelab.ladder) behind the lab's API."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cpelab import ladder as _ladder  # noqa: E402

cpe_impedance = _ladder.cpe_impedance


def synthesize(a, ca, band, n):
    lad = _ladder.synthesize(a, ca, band, n)   # LadderInputError is a ValueError
    return {"R": list(lad.R), "C": list(lad.C), "Rp": lad.Rp, "Cp": lad.Cp}
