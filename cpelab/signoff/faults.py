"""Planted faults: each function reads a GDS and writes a transformed COPY (the source is never
touched).  Used by the tests and the lab graders to show that every sign-off check can fail.

The functions work on any cell drawn on the kit layers (`top` = the top cell's name);
`for_cell(top)` binds the standard set to one cell: {name: fn(src, dst)}.
  no_dnwell  delete every deep n-well shape (bulk merges with the substrate): LVS, structure
  spacing    two met2 buses moved to 0.10 um apart: DRC (met2.2 / m2.2)
  guard_cut  a 5 um piece cut out of the outer p-tap guard ring: structure
  missized   the diffusion of every device cell of one capacitor 1 um shorter: LVS property error
  open       the first long met1 trunk deleted: LVS
"""
from __future__ import annotations

from functools import partial
from pathlib import Path

import klayout.db as db

from .layers import SKY130 as L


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
    if len(buses) < 2:
        raise RuntimeError("spacing_cut: fewer than two met2 buses")
    a, b = buses[0].bbox(), buses[1].bbox()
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


STANDARD = {"no_dnwell": drop_dnwell, "spacing": spacing_cut, "guard_cut": cut_guard_ring,
            "missized": missize_device, "open": open_net}


def for_cell(top: str, names=tuple(STANDARD)) -> dict:
    """{fault name: fn(src, dst)} for the cell `top`."""
    return {k: partial(STANDARD[k], top=top) for k in names}
