"""Pins as a top level needs them (issue 8, section 2): every pin a label on a pin-purpose shape
(met1 68/16, met2 69/16, met3 70/16) lying on drawn metal of that layer and touching the cell
boundary (prBoundary 235/4, else the cell's bounding box).

    pins_at_edge(gds, top) -> {pin name: metal}
(Moved here from blocks/element/metal.py, whose tap-in-metal check is replaced by
cpelab.signoff.connect.)
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .connect import KIT as L

PIN_LAYERS = {"met1": ("m1_pin", "m1_lbl"), "met2": ("m2_pin", "m2_lbl"), "met3": ("m3_pin", "m3_lbl")}


def pins_at_edge(gds: Path, top: str) -> dict:
    """{pin name: metal} for every label on a pin-purpose shape (met1 or higher) that lies on drawn
    metal and touches the cell boundary."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise RuntimeError(f"{gds}: no top cell {top}")
    bound = db.Region(cell.shapes(ly.layer(*L["bound"]))).bbox()
    if bound.empty():
        bound = cell.bbox()
    edge = db.Region(bound) - db.Region(bound.enlarged(-10, -10))
    found = {}
    for metal_name, (pin, lbl) in PIN_LAYERS.items():
        shapes = db.Region(cell.begin_shapes_rec(ly.layer(*L[pin]))).merged()
        drawn = db.Region(cell.begin_shapes_rec(ly.layer(*L[metal_name])))
        for t in cell.shapes(ly.layer(*L[lbl])).each():
            if not t.is_text():
                continue
            p = t.text.trans.disp
            hit = [s for s in shapes.each() if s.bbox().contains(db.Point(p.x, p.y))]
            if hit and not (db.Region(hit[0]) & edge).is_empty() and (db.Region(hit[0]) - drawn).is_empty():
                found[t.text.string] = metal_name
    return found
