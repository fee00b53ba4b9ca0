"""Structure checks on a GDS, parameterised by the cell's own rules (Cell.structure).

Rules (name, options):
  ("covered", {"what": [layer, ...], "by": layer, "label": str, "by_label": str, "empty": str})
      the AND of the `what` layers (e.g. poly & diff = MOS gates) must exist and lie inside `by`.
  ("ring", {"ring": [layer, ...], "content": [layer, ...], "label": str, "allow": [layer, ...]})
      a polygon of the AND of the `ring` layers (e.g. tap & psdm = p-tap) has a hole, and every
      shape of the `content` layers lies in the ring or its hole (a closed guard ring around all);
      content under a shape of an `allow` layer (pin-purpose shapes: the pins that cross the ring
      to the cell edge) may lie outside.
`check(gds, top, rules, layers)` returns the list of problems ([] = pass).
  ("in_cell", {"cell": name, "rules": ((name, options), ...), "label": str})
      the nested rules judged on sub-cell `cell` (a multi-cell top: each block's own rules on its
      instanced cell, e.g. blocks/selftest).
Also:
  ("well_ring", {"well": "nwell", "over": "dnwell", "tap": ("tap", "nsdm"), "cut": "licon",
                 "max_gap_um": g, "label": str})
      the deep n-well's whole edge lies inside the n-well, which is one closed ring (a polygon
      with a hole) around the isolated p-well; the n-tap (AND of `tap`) on that ring is itself a
      closed ring around the p-well; its contacts (`cut` on the n-tap), each grown by g/2, still
      form a closed ring: no stretch of n-tap longer than g without a contact (a gap in any of
      the three fails, named with its place).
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


def ring(ly, top, layers, ring, content, label="closed ring", allow=()) -> list[str]:
    """[] if one polygon of the AND of `ring` has a hole holding every `content` shape not on the
    ring itself; otherwise one problem naming the ring, the cell it was looked for in and the
    content it must enclose."""
    rr = _and(ly, top, layers, list(ring))
    allshapes = db.Region()
    for k in content:
        allshapes += db.Region(top.begin_shapes_rec(ly.layer(*layers[k])))
    for k in allow:
        allshapes -= db.Region(top.begin_shapes_rec(ly.layer(*layers[k])))
    rest_all = allshapes - rr
    for p in rr.each():
        for h in range(p.holes()):
            hole = db.Region(db.Polygon(list(p.each_point_hole(h))))
            rest = rest_all - db.Region(p) - hole
            if rest.is_empty() and not (rest_all & hole).is_empty():
                return []
    what = ", ".join(content)
    if rr.is_empty():
        return [f"{top.name}: no {label} ({'&'.join(ring)}) drawn"]
    return [f"{top.name}: no {label} ({'&'.join(ring)}) encloses all of its {what} (ring open or content outside)"]


def _encloses(region: db.Region, inner: db.Region) -> bool:
    """Some polygon of `region` has a hole that holds all of `inner`."""
    for p in region.each():
        for h in range(p.holes()):
            hole = db.Region(db.Polygon(list(p.each_point_hole(h))))
            if (inner - hole).is_empty():
                return True
    return False


def _where(r) -> str:
    b = r.bbox().to_dtype(0.001)
    return f"({b.left:.2f},{b.bottom:.2f})-({b.right:.2f},{b.top:.2f}) um"


def well_ring(ly, top, layers, well="nwell", over="dnwell", tap=("tap", "nsdm"), cut="licon",
              max_gap_um=2.0, label="n-well ring") -> list[str]:
    dnw = _region(ly, top, layers, over)
    if dnw.is_empty():
        return [f"{label}: no {over} found"]
    nw = _region(ly, top, layers, well)
    probs = []
    exposed = dnw.edges().outside_part(nw)
    if not exposed.is_empty():
        probs.append(f"{label}: {over} edge not covered by {well} over {exposed.length() / 1000:.2f} um "
                     f"at {_where(exposed)} (ring open)")
    pw = (dnw - nw).merged()
    if pw.is_empty():
        return probs + [f"{label}: no isolated p-well inside the {well} ring"]
    if not _encloses(nw, pw):
        probs.append(f"{label}: {well} does not close around the p-well")
    ntap = (_and(ly, top, layers, list(tap)) & nw).merged()
    if not _encloses(ntap, pw):
        probs.append(f"{label}: n-tap ({'&'.join(tap)}) on the ring is not closed around the p-well"
                     + (f" (n-tap pieces: {ntap.count()})" if not ntap.is_empty() else " (no n-tap)"))
    else:
        cuts = (_region(ly, top, layers, cut) & ntap).merged()
        half = int(round(max_gap_um * 500))
        if not _encloses((cuts.sized(half) & ntap).merged(), pw):
            gaps = (ntap - cuts.sized(half)).merged()
            # the break: the largest n-tap pieces left without a contact nearby
            big = sorted((p for p in gaps.each() if p.holes() == 0), key=lambda p: -p.area())
            where = "; ".join(_where(db.Region(p)) for p in big[:2]) or "?"
            probs.append(f"{label}: {cut} contacts on the n-tap leave a gap > {max_gap_um} um at {where}")
    return probs


def in_cell(ly, top, layers, cell, rules, label=None) -> list[str]:
    """Nested rules judged on the sub-cell `cell` of the layout (a block instanced in a multi-cell
    top keeps its own name): each block's own structure rules hold in the top's GDS as well.  A
    missing sub-cell is a problem."""
    c = ly.cell(cell)
    if c is None:
        return [f"{label or cell}: no cell {cell} in the layout"]
    probs = []
    for name, opts in rules:
        probs += RULES[name](ly, c, layers, **opts)
    return probs


RULES = {"covered": covered, "ring": ring, "well_ring": well_ring, "in_cell": in_cell}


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
