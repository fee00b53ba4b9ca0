"""Planted faults: each function reads a GDS and writes a transformed COPY (the source is never
touched).  Used by the tests and the lab graders to show that every sign-off check can fail.

The functions work on any cell drawn on the kit layers (`top` = the top cell's name);
`for_cell(top)` binds the standard set to one cell: {name: fn(src, dst)}.
  no_dnwell  delete every deep n-well shape (bulk merges with the substrate): LVS, structure
  spacing    two met2 buses moved to 0.10 um apart: DRC (met2.2 / m2.2)
  guard_cut  a 5 um piece cut out of the outer p-tap guard ring: structure
  missized   the diffusion of every device cell of one capacitor 1 um shorter: LVS property error
  open       the first long met1 trunk deleted: LVS
  dnw_island the DNW label moved onto a floating li1 island outside the cell: connectivity (pin rule)
  ret_cut    li1 + metal of the guard ring cut on both sides of the RET label, tap kept: connectivity
  nwell_gap  a 3 um piece of the n-well ring (over the deep n-well's edge) removed: structure (well_ring)
  ntap_gap   a 3 um piece of the n-tap on that ring removed (tap, nsdm, licon; n-well kept): structure
  licon_gap  the licon contacts on a 6 um stretch of that n-tap removed (tap kept): structure
"""
from __future__ import annotations

from functools import partial
from pathlib import Path

import klayout.db as db

from .connect import KIT as L


def _load(src: Path, top: str):
    ly = db.Layout()
    ly.read(str(src))
    cell = ly.cell(top)
    if cell is None:
        raise RuntimeError(f"{src}: no top cell {top}")
    return ly, cell


def _write(ly: db.Layout, dst: Path) -> Path:
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return dst


def _li(ly, name):
    return ly.layer(*L[name])


def drop_dnwell(src: Path, dst: Path, top: str) -> Path:
    """Delete every deep n-well shape (the p-well bulk then merges with the substrate)."""
    ly, top = _load(src, top)
    li = _li(ly, "dnwell")
    for c in ly.each_cell():
        c.shapes(li).clear()
    return _write(ly, dst)


def spacing_cut(src: Path, dst: Path, top: str, gap_um: float = 0.10) -> Path:
    """Move two metal-2 buses (the two lowest) towards each other until only `gap_um` separates
    them (m2 min spacing is 0.14 um); their via1 cuts move with them."""
    ly, top = _load(src, top)
    m2, v1 = _li(ly, "met2"), _li(ly, "via1")
    buses = sorted([s for s in top.shapes(m2).each() if s.bbox().width() > 20 * s.bbox().height()],
                   key=lambda s: s.bbox().bottom)
    # the lowest two buses that face each other (overlap in x by 1 um or more; a cell whose lowest
    # two met2 lines sit side by side, as the element's resistor channels do, would only move vias)
    pairs = [(a.bbox(), b.bbox()) for i, a in enumerate(buses) for b in buses[i + 1:i + 6]
             if min(a.bbox().right, b.bbox().right) - max(a.bbox().left, b.bbox().left) >= 1000
             and b.bbox().bottom > a.bbox().top]
    if not pairs:
        raise RuntimeError("spacing_cut: fewer than two met2 buses")
    a, b = pairs[0]
    gap = b.bottom - a.top
    d = (gap - int(gap_um * 1000)) // 2 // 5 * 5
    for bus, dy in ((a, d), (b, -d)):
        for s in list(top.shapes(m2).each()) + list(top.shapes(v1).each()):
            bb = s.bbox()
            if bus.contains(bb.p1) and bus.contains(bb.p2):
                s.transform(db.Trans(0, dy))
    return _write(ly, dst)


def cut_guard_ring(src: Path, dst: Path, top: str, length_um: float = 5.0) -> Path:
    """Remove a `length_um` piece of the outer p-tap guard ring (top side, all its layers)."""
    ly, top = _load(src, top)
    bb = db.Region(top.begin_shapes_rec(_li(ly, "tap"))).bbox()
    xc = bb.center().x
    cut = db.Box(xc - int(length_um * 500), bb.top - 3000, xc + int(length_um * 500), bb.top + 1000)
    for name in ("tap", "psdm", "li", "licon", "mcon", "met1"):
        li = _li(ly, name)
        r = db.Region(top.shapes(li))
        inside = r & db.Region(cut)
        if inside.is_empty():
            continue
        keep = r - db.Region(cut)
        top.shapes(li).clear()
        top.shapes(li).insert(keep)
    return _write(ly, dst)


def missize_device(src: Path, dst: Path, top: str, cap: str = "C4", cut_um: float = 1.0) -> Path:
    """Shorten the diffusion of every device cell of capacitor `cap` by `cut_um` (W - cut_um per finger)."""
    ly, top = _load(src, top)
    devs = [c for c in ly.each_cell() if c.name == f"dev_{cap}" or c.name.startswith(f"dev_{cap}_")]
    if not devs:
        raise RuntimeError(f"no device cell of {cap}")
    dli = _li(ly, "diff")
    done = 0
    seen = set()
    for dev in devs:
        for ci in [dev.cell_index()] + list(dev.called_cells()):
            if ci in seen:
                continue
            seen.add(ci)
            for s in list(ly.cell(ci).shapes(dli).each()):
                b = s.bbox()
                s.box = db.Box(b.left, b.bottom, b.right, b.top - int(cut_um * 1000))
                done += 1
    if not done:
        raise RuntimeError("missize_device: no diffusion found")
    return _write(ly, dst)


def open_net(src: Path, dst: Path, top: str) -> Path:
    """Open one net: delete the leftmost long met1 trunk (1 um wide, > 20 um tall; in the element
    the trunk that joins the C1 gates to R1)."""
    ly, top = _load(src, top)
    m1 = _li(ly, "met1")
    shapes = list(top.shapes(m1).each())
    trunks = sorted([s for s in shapes if s.bbox().width() == 1000 and s.bbox().height() > 20000],
                    key=lambda s: s.bbox().left)
    if not trunks:
        raise RuntimeError("open_net: nothing to cut")
    top.shapes(m1).erase(trunks[0])
    return _write(ly, dst)


def _flat_region(ly, cell, name):
    return db.Region(cell.begin_shapes_rec(_li(ly, name))).merged()


def _cut_window(ly, top, names, window: db.Box):
    """Remove `window` from the top cell's shapes on `names` (device subcells are not touched)."""
    n = 0
    for name in names:
        li = _li(ly, name)
        r = db.Region(top.shapes(li))
        if (r & db.Region(window)).is_empty():
            continue
        keep = r - db.Region(window)
        top.shapes(li).clear()
        top.shapes(li).insert(keep)
        n += 1
    return n


def _left_ring_window(ly, top, height_um):
    """A window across the left side of the n-well ring, at the deep n-well's middle height."""
    dnw = _flat_region(ly, top, "dnwell").bbox()
    nw = [p for p in _flat_region(ly, top, "nwell").each() if p.holes()]
    if dnw.empty() or not nw:
        raise RuntimeError("no deep n-well with a closed n-well ring")
    hole = db.Polygon(list(nw[0].each_point_hole(0))).bbox()
    yc = dnw.center().y // 5 * 5
    h = int(height_um * 500) // 5 * 5
    return db.Box(nw[0].bbox().left - 1000, yc - h, hole.left, yc + h)


def nwell_gap(src: Path, dst: Path, top: str, length_um: float = 3.0) -> Path:
    """Cut the n-well ring over the deep n-well's left edge (n-tap and metal kept)."""
    ly, top = _load(src, top)
    if not _cut_window(ly, top, ("nwell",), _left_ring_window(ly, top, length_um)):
        raise RuntimeError("nwell_gap: no n-well in the top cell's window")
    return _write(ly, dst)


def ntap_gap(src: Path, dst: Path, top: str, length_um: float = 3.0) -> Path:
    """Cut the n-tap (tap, nsdm, licon) of the n-well ring on its left side; n-well and li1 kept."""
    ly, top = _load(src, top)
    if not _cut_window(ly, top, ("tap", "nsdm", "licon"), _left_ring_window(ly, top, length_um)):
        raise RuntimeError("ntap_gap: no n-tap in the top cell's window")
    return _write(ly, dst)


def licon_gap(src: Path, dst: Path, top: str, length_um: float = 6.0) -> Path:
    """Remove the licon contacts on a stretch of the n-tap ring's left side; the tap stays."""
    ly, top = _load(src, top)
    if not _cut_window(ly, top, ("licon",), _left_ring_window(ly, top, length_um)):
        raise RuntimeError("licon_gap: no licon in the top cell's window")
    return _write(ly, dst)


def _label(ly, top, text):
    for name in ("li_lbl", "li_pin", "m1_lbl", "m1_pin", "m2_lbl", "m2_pin"):
        for s in top.shapes(_li(ly, name)).each():
            if s.is_text() and s.text_string == text:
                return name, s
    raise RuntimeError(f"no label {text} in the top cell")


def dnw_island(src: Path, dst: Path, top: str, pin: str = "DNW") -> Path:
    """Move the `pin` label onto a new 2 x 2 um island of its own layer, 5 um left of the cell."""
    ly, top = _load(src, top)
    lname, s = _label(ly, top, pin)
    cond = {"li_lbl": "li", "li_pin": "li", "m1_lbl": "met1", "m1_pin": "met1",
            "m2_lbl": "met2", "m2_pin": "met2"}[lname]
    bb = top.bbox()
    x, y = bb.left - 7000, bb.center().y // 5 * 5
    top.shapes(_li(ly, cond)).insert(db.Box(x, y, x + 2000, y + 2000))
    t = s.text
    t.trans = db.Trans(x + 1000, y + 1000)
    s.text = t
    return _write(ly, dst)


def ret_cut(src: Path, dst: Path, top: str, pin: str = "RET", offset_um: float = 10.0) -> Path:
    """Cut li1, mcon, met1, via1, met2 of the p-tap guard ring 2 um wide at `offset_um` on both
    sides of the `pin` label (the label's side of the ring); the tap and its licons stay."""
    ly, top = _load(src, top)
    _, s = _label(ly, top, pin)
    p = s.text.trans.disp
    ptap = _flat_region(ly, top, "tap") - _flat_region(ly, top, "nsdm")
    ring = [q for q in ptap.each() if q.holes() and q.bbox().contains(p)]
    if not ring:
        raise RuntimeError(f"ret_cut: label {pin} is on no closed p-tap ring")
    outer = ring[0].bbox()
    hole = db.Polygon(list(ring[0].each_point_hole(0))).bbox()
    o, w = int(offset_um * 1000), 2000
    if p.y < hole.bottom or p.y > hole.top:           # label on the bottom/top side: vertical cuts
        y0, y1 = (outer.bottom - 2000, hole.bottom) if p.y < hole.bottom else (hole.top, outer.top + 2000)
        wins = [db.Box(p.x - o - w, y0, p.x - o, y1), db.Box(p.x + o, y0, p.x + o + w, y1)]
    else:
        x0, x1 = (outer.left - 2000, hole.left) if p.x < hole.left else (hole.right, outer.right + 2000)
        wins = [db.Box(x0, p.y - o - w, x1, p.y - o), db.Box(x0, p.y + o, x1, p.y + o + w)]
    for win in wins:
        if not _cut_window(ly, top, ("li", "mcon", "met1", "via1", "met2"), win):
            raise RuntimeError("ret_cut: nothing to cut")
    return _write(ly, dst)


STANDARD = {"no_dnwell": drop_dnwell, "spacing": spacing_cut, "guard_cut": cut_guard_ring,
            "missized": missize_device, "open": open_net, "dnw_island": dnw_island, "ret_cut": ret_cut,
            "nwell_gap": nwell_gap, "ntap_gap": ntap_gap, "licon_gap": licon_gap}


# the set the lab 03 grader proof grades (each costs a DRC + LVS run there); the issue-8 faults
# (connectivity, n-well ring) are proven by tests/test_signoff_checks.py without Magic or netgen
BASIC = ("no_dnwell", "spacing", "guard_cut", "missized", "open")
CONNECTIVITY = ("dnw_island", "ret_cut")
WELL_RING = ("nwell_gap", "ntap_gap", "licon_gap")


def for_cell(top: str, names=BASIC) -> dict:
    """{fault name: fn(src, dst)} for the cell `top` (default: the BASIC set)."""
    return {k: partial(STANDARD[k], top=top) for k in names}
