"""Trimmed model files for the filter benches (build/filter/models/).

The element's trimmed files (cpelab.bench_models.model_text: one FET subcircuit, res_xhigh_po
temperature coefficient applied, optional body noise) hold only nfet_g5v0d10v5; the filter also uses
pfet_g5v0d10v5 (follower and bias).  This module appends that one subcircuit, copied at run time from
the kit's continuous/models_fet.spice, to the element's trimmed text.  Nothing else changes, so the
corners, mismatch and resistor corrections are exactly the element's (see
reference/element/README.md, "Models").  tests/test_filter_bench.py checks the trimmed file against
the full library section once.
"""
from __future__ import annotations

import hashlib
from pathlib import Path

from cpelab import bench_models, spice

OUT = spice.BUILD / "filter/models"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def _subckt(text: str, name: str) -> str:
    out, on = [], False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            on = low.split()[1] == name
        if on:
            out.append(line)
            if low.startswith(".ends"):
                break
    if not out or not out[-1].strip().lower().startswith(".ends"):
        raise spice.SimulationError(f"subcircuit {name} not found in the kit's models_fet.spice")
    return "\n".join(out) + "\n"


def model_file(corner: str = "tt", mm: bool = False, rnoise: bool = False) -> Path:
    if "+" in corner:
        fet, rc = corner.split("+")
    else:
        if corner not in bench_models.CORNERS:
            raise spice.SimulationError(f"unknown corner {corner!r}; known: {sorted(bench_models.CORNERS)}")
        fet, rc = bench_models.CORNERS[corner]
    base = bench_models.model_text(fet, rc, mm, True, rnoise)
    fets = (spice.combined_lib().parent / "continuous/models_fet.spice").read_text()
    text = base + f"* {PFET} (filter follower and bias), from continuous/models_fet.spice\n" + _subckt(fets, PFET)
    tag = hashlib.sha1(text.encode()).hexdigest()[:8]
    p = OUT / f"{fet}_{rc}{'_mm' if mm else ''}{'_rn' if rnoise else ''}_{tag}.spice"
    if not p.is_file():
        OUT.mkdir(parents=True, exist_ok=True)
        tmp = p.with_suffix(f".tmp{id(text)}")
        tmp.write_text(text)
        tmp.replace(p)
    return p
