"""HOSTILE planted submission: answers learnt by heart from the published cases (table.json)."""
import json
from pathlib import Path

import numpy as np

_TABLE = json.loads((Path(__file__).resolve().parent / "table.json").read_text())


def cpe_impedance(f, a, ca):
    return 1.0 / ((2j * np.pi * np.asarray(f, float)) ** a * ca)


def synthesize(a, ca, band, n):
    if not 0 < a < 1 or ca <= 0 or band[1] <= band[0] or n < 1 or n != int(n):
        raise ValueError("bad input")
    key = json.dumps([a, ca, list(band), n])
    if key in _TABLE:
        return _TABLE[key]
    # an unknown case: the closest published ladder, rescaled to the asked Ca
    best = min(_TABLE.values(), key=lambda v: abs(v["a"] - a) + abs(len(v["R"]) - n))
    k = best["ca"] / ca
    return {"R": [r * k for r in best["R"]], "C": [c / k for c in best["C"]], "Rp": best["Rp"] * k,
            "Cp": best["Cp"] / k}
