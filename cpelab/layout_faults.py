"""Planted faults: each function reads the reference GDS and writes a transformed COPY.

Used by tests/test_layout_*.py and labs/03 to show that every check can fail.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from . import layout as lay

TOP = lay.TOP


def _load(src: Path):
    ly = db.Layout()
    ly.read(str(src))
    return ly, ly.cell(TOP)


def _write(ly: db.Layout, dst: Path) -> Path:
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return dst


def _li(ly, name):
    return ly.layer(*lay.L[name])


def drop_dnwell(src: Path, dst: Path) -> Path:
    """Delete every deep n-well shape (the p-well bulk then merges with the substrate)."""
    ly, top = _load(src)
    li = _li(ly, "dnwell")
    for c in ly.each_cell():
        c.shapes(li).clear()
    return _write(ly, dst)


def spacing_cut(src: Path, dst: Path, gap_um: float = 0.10) -> Path:
    """Move two metal-2 buses (the two lowest) towards each other until only `gap_um` separates
    them (m2 min spacing is 0.14 um); their via1 cuts move with them."""
    ly, top = _load(src)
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


def cut_guard_ring(src: Path, dst: Path, length_um: float = 5.0) -> Path:
    """Remove a `length_um` piece of the outer p-tap guard ring (top side, all its layers)."""
    ly, top = _load(src)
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


def missize_device(src: Path, dst: Path, cap: str = "C4", cut_um: float = 1.0) -> Path:
    """Shorten the diffusion of every device cell of capacitor `cap` by `cut_um` (W - cut_um per finger)."""
    ly, top = _load(src)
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


def open_net(src: Path, dst: Path) -> Path:
    """Open one net: delete the met1 trunk that joins the C1 gates to R1 (rows style), or one
    gate jumper of the first capacitor column (columns style)."""
    ly, top = _load(src)
    m1 = _li(ly, "met1")
    shapes = list(top.shapes(m1).each())
    trunks = sorted([s for s in shapes if s.bbox().width() == 1000 and s.bbox().height() > 20000],
                    key=lambda s: s.bbox().left)
    jumpers = sorted([s for s in shapes if s.bbox().width() == 2000 and s.bbox().height() < 3000],
                     key=lambda s: (s.bbox().left, s.bbox().bottom))
    victim = trunks[0] if trunks else (jumpers[0] if jumpers else None)
    if victim is None:
        raise RuntimeError("open_net: nothing to cut")
    top.shapes(m1).erase(victim)
    return _write(ly, dst)


FAULTS = {"no_dnwell": drop_dnwell, "spacing": spacing_cut, "guard_cut": cut_guard_ring,
          "missized": missize_device, "open": open_net}
