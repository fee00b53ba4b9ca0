"""Waveform edges: where a sampled signal crosses a level (clock edges, non-overlap, duty).

One implementation for every block (the clock block's benches, the divider's replay, the self-test's
clock-path measure)."""
from __future__ import annotations

import numpy as np


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Linear-interpolated times where v crosses level in the given direction."""
    a, b = v[:-1], v[1:]
    idx = np.where((a < level) & (b >= level))[0] if rising else np.where((a > level) & (b <= level))[0]
    return t[idx] + (level - a[idx]) / (b[idx] - a[idx]) * (t[idx + 1] - t[idx])


def after(times: np.ndarray, t0: float) -> float | None:
    """The first of `times` later than t0 (None if there is none)."""
    later = times[times > t0]
    return float(later[0]) if later.size else None
