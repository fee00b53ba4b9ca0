"""Structure checks on a GDS, parameterised by the cell's own rules (Cell.structure).

Rules (name, options):
  ("covered", {"what": [layer, ...], "by": layer, "label": str, "by_label": str, "empty": str})
      the AND of the `what` layers (e.g. poly & diff = MOS gates) must exist and lie inside `by`.
  ("ring", {"ring": [layer, ...], "content": [layer, ...], "label": str})
      a polygon of the AND of the `ring` layers (e.g. tap & psdm = p-tap) has a hole, and every
      shape of the `content` layers lies in the ring or its hole (a closed guard ring around all).
`check(gds, top, rules, layers)` returns the list of problems ([] = pass).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db


def _region(ly, top, layers, name):
    return db.Region(top.begin_shapes_rec(ly.layer(*layers[name]))).merged()


def _and(ly, top, layers, names):
    r = _region(ly, top, layers, names[0])
    for n in names[1:]:
        r = r & _region(ly, top, layers, n)
    return r.merged()


def covered(ly, top, layers, what, by, label="shape(s)", by_label=None, empty=None) -> list[str]:
    probs = []
    region = _and(ly, top, layers, list(what))
    if region.is_empty():
        probs.append(empty or f"no {label} found")
    outside = region - _region(ly, top, layers, by)
    if not outside.is_empty():
        probs.append(f"{outside.count()} {label} not covered by {by_label or by} "
                     f"({outside.area() / 1e6:.1f} um^2)")
    return probs


def ring(ly, top, layers, ring, content, label="closed ring") -> list[str]:
    rr = _and(ly, top, layers, list(ring))
    allshapes = db.Region()
    for k in content:
        allshapes += db.Region(top.begin_shapes_rec(ly.layer(*layers[k])))
    rest_all = allshapes - rr
    for p in rr.each():
        for h in range(p.holes()):
            hole = db.Region(db.Polygon(list(p.each_point_hole(h))))
            rest = rest_all - db.Region(p) - hole
            if rest.is_empty() and not (rest_all & hole).is_empty():
                return []
    return [f"no {label} encloses the element"]


RULES = {"covered": covered, "ring": ring}


def check(gds: Path, top: str, rules: tuple, layers: dict) -> list[str]:
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        return [f"no top cell {top}"]
    probs = []
    for name, opts in rules:
        if name not in RULES:
            raise ValueError(f"unknown structure rule {name!r} (known: {sorted(RULES)})")
        probs += RULES[name](ly, cell, layers, **opts)
    return probs
