"""Model files of the clock benches: cpelab.models with the hd-cell hook.

The clock path uses the hd cells' nfet_01v8 and pfet_01v8_hvt (the legacy special_nfet_01v8 /
special_pfet_01v8_hvt of the flip-flops come with the corner file) and the drawn level shifter's
nfet/pfet_g5v0d10v5: `cpelab.models.corner_file(corner, keep=KEEP_HD_HD)`.
tests/test_clocks_models.py checks that it gives the same waveforms as the full library section.
"""
from __future__ import annotations

from pathlib import Path

from cpelab import models as _m
from cpelab.spice import combined_lib

CORNERS = _m.FET_CORNERS
KEEP = _m.KEEP_HD


def model_file(corner: str) -> Path:
    if corner not in CORNERS:
        raise ValueError(f"unknown FET corner {corner!r} (one of {CORNERS})")
    # rtc: the clock path has no res_xhigh_po; the kit's file as it is
    return _m.corner_file(corner, rtc=False, keep=KEEP)


def full_section(corner: str) -> str:
    """The kit's own library section, for the equivalence check."""
    return f".lib {combined_lib()} {corner}"
