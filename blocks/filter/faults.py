"""Planted faults of the filter's layout: each reads the GDS and writes a transformed COPY (the source
is never touched).  tests/test_filter_layout.py shows that each check of the sign-off fails on one.

  spacing   two neighbouring met3 tracks moved to 0.10 um apart (met3 spacing is 0.30): DRC
  open      the X track deleted (the element's IN, Ra and M1's gate no longer meet): LVS
  coupling  the OUT track lengthened 60 um to the left (met3, over nothing else on met3) and a met4 strip
            on IN (via3 on the IN track) laid along it: LVS still passes, only the post-layout
            stop band fails (the reason for the track order)
  no_elem   the element instance removed (for a DRC run on the filter's own drawing only)
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .placement import LAYERS, TOP, track_y, um


def _load(src: Path):
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(TOP)
    if top is None:
        raise RuntimeError(f"{src}: no top cell {TOP}")
    return ly, top


def _write(ly, dst: Path) -> Path:
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return dst


def _track(ly, top, net):
    """The met3 track shape of `net` (the widest met3 box centred on its y)."""
    m3 = ly.layer(*LAYERS["met3"])
    y = um(track_y(net))
    cands = [s for s in top.shapes(m3).each() if s.is_box() and s.box.center().y == y
             and s.box.width() > s.box.height()]
    if not cands:
        raise RuntimeError(f"no met3 track for {net}")
    return max(cands, key=lambda s: s.box.width())


def spacing(src: Path, dst: Path) -> Path:
    ly, top = _load(src)
    a = _track(ly, top, "VDD")
    b = _track(ly, top, "GND")
    gap = um(0.10)
    shift = (a.box.bottom - b.box.top) - gap
    bb = b.box
    # GND's whole track strip moves up (its via2/met3 pads stay: they become part of a wider
    # shape on the same net), leaving 0.10 um to VDD over their common length
    top.shapes(ly.layer(*LAYERS["met3"])).insert(db.Box(bb.left, bb.bottom + shift, bb.right, bb.top + shift))
    return _write(ly, dst)


def open_x(src: Path, dst: Path) -> Path:
    ly, top = _load(src)
    top.shapes(ly.layer(*LAYERS["met3"])).erase(_track(ly, top, "X"))
    return _write(ly, dst)


def coupling(src: Path, dst: Path, length_um: float = 60.0) -> Path:
    ly, top = _load(src)
    t_in = _track(ly, top, "IN").box
    t_out = _track(ly, top, "OUT").box
    m3, m4, v3 = ly.layer(*LAYERS["met3"]), ly.layer(*LAYERS["met4"]), ly.layer(*LAYERS["via3"])
    x = t_in.left + um(0.5)
    y = t_in.center().y
    yo = t_out.center().y
    x0 = t_out.left - um(length_um)
    if x0 <= x + um(1.0):
        raise RuntimeError("coupling fault: the OUT track is too close to IN's for the planted strip")
    top.shapes(m3).insert(db.Box(x0, t_out.bottom, t_out.left + um(0.5), t_out.top))        # OUT, longer
    top.shapes(v3).insert(db.Box(x - 100, y - 100, x + 100, y + 100))
    top.shapes(m4).insert(db.Box(x - 300, yo - 300, x + 300, y + 300))                      # IN, down
    top.shapes(m4).insert(db.Box(x - 300, yo - 300, t_out.left - um(1.0), yo + 300))       # IN, along OUT
    return _write(ly, dst)


def no_elem(src: Path, dst: Path) -> Path:
    ly, top = _load(src)
    for inst in list(top.each_inst()):
        if inst.cell.name == "cpe_element":
            inst.delete()
    return _write(ly, dst)


FAULTS = {"spacing": spacing, "open": open_x, "coupling": coupling, "no_elem": no_elem}
