"""Lab 01 cases: the published practice set (tests/cases/lab01_cases.json) and the hidden cases
generated at grading time.

Hidden cases are drawn from a seed: $LAB01_SEED if set (staff reproduce a run with it), else a fresh
random seed per grading run.  The seed is printed in the grader's header and in every hidden-case
failure, so a failure can be reproduced; knowing an old seed does not help with the next run.
They vary the order a (0.2-0.8), Ca (1e-11..1e-6 F/s^(1-a)), the band's low edge (10 Hz-30 kHz)
and width (one to four decades, stratified so every width range appears) and N.

Why every hidden case is achievable: the worst phase error of the course's synthesis
(cpelab.ladder) depends only on a, the band width in decades d and N (Ca and the band's position
scale out).  Measured on the grid a = 0.2..0.8, d = 1..4 (step 0.5), N = 2..8: with
N >= ceil(d) + 1 the worst error is <= 1.75 deg (a = 0.35/0.65, d = 4, N = 5) against the 4 deg
limit.  Hidden cases take N = ceil(d) + 1 + {0, 1, 2}.  The grader's own proof test grades the
reference on several seeds.
"""
from __future__ import annotations

import json
import math
import os
import secrets
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
PUBLISHED = json.loads((ROOT / "tests/cases/lab01_cases.json").read_text())
N_HIDDEN = 8


def seed() -> int:
    raw = os.environ.get("LAB01_SEED")
    if raw:
        try:
            return int(raw)
        except ValueError:
            raise SystemExit(f"LAB01_SEED must be an integer, got {raw!r}") from None
    return secrets.randbits(31)


def _sig(x, digits=3):
    return float(f"{x:.{digits}g}")


def hidden_cases(s: int, count: int = N_HIDDEN) -> list[dict]:
    rng = np.random.default_rng(s)
    out = []
    for i in range(count):
        d = min(4.0, 1.0 + 3.0 * (i + rng.uniform()) / count)          # stratified 1..4 decades
        a = _sig(rng.uniform(0.2, 0.8), 3)
        f1 = _sig(10 ** rng.uniform(1.0, 4.5))
        f2 = _sig(f1 * 10 ** d)
        d = math.log10(f2 / f1)
        ca = _sig(10 ** rng.uniform(-11.0, -6.0))
        n = int(math.ceil(d - 1e-9)) + 1 + int(rng.integers(0, 3))
        out.append({"name": f"hidden{i}", "a": a, "ca": ca, "band": [f1, f2], "n": n, "hidden": True})
    rng.shuffle(out)
    return out


SEED = seed()          # one seed per grading session
