"""Planted faults of the filter's layout: each writes a faulty COPY (the reference GDS is never touched).
tests/test_filter_layout.py shows that the check meant to catch each one fails on it.

  spacing   the GND track moved to 0.10 um from the VDD track (met3 spacing is 0.30 um): DRC
  open      the X track deleted (the element's IN, R2 and M1's gate no longer meet): LVS
  r2_long   the layout rebuilt with R2 drawn 1.29x longer (placement.R_FAULT: the ngspice library's
            sheet resistance instead of the pinned combined library's, kit-notes) against the
            unchanged schematic: LVS (device sizes; netgen alone merges series resistors)
  r2_sch    the other side of the same mismatch, for CI: the flat LVS reference with R2's length x 1.29,
            checked against the reference layout's extraction (netgen and the device comparison only)
  c1_swap   the flat LVS reference with C1's plates swapped (top plate on OUT): LVS (MIM pins are
            not permuted by the kit's netgen setup)
  tracks    the band of met3 tracks between the element and the devices clipped out (wires cut at
            its edges, no device in it): the spacing fault's DRC runs on it in a second, not a minute
  bare      the element instance and the C1 units removed
  no_elem   the element instance removed
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .placement import LAYERS, R_FAULT, TOP, TRACK_PITCH, TRACKS, build, um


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
    """The met3 track shape of `net`: the longest horizontal met3 box on the net's track row (the rows
    are TRACK_PITCH apart in TRACKS order; the lowest is X, found as the lowest long box)."""
    m3 = ly.layer(*LAYERS["met3"])
    boxes = [s for s in top.shapes(m3).each() if s.is_box() and s.box.width() > 5 * s.box.height()]
    ys = sorted({s.box.center().y for s in boxes})
    if not ys:
        raise RuntimeError("no met3 tracks found")
    y = ys[0] + um(TRACK_PITCH) * (len(TRACKS) - 1 - TRACKS.index(net))
    cands = [s for s in boxes if s.box.center().y == y]
    if not cands:
        raise RuntimeError(f"no met3 track for {net}")
    return max(cands, key=lambda s: s.box.width())


def spacing(src: Path, dst: Path) -> Path:
    ly, top = _load(src)
    a = _track(ly, top, "VDD").box
    b = _track(ly, top, "GND").box
    gap = um(0.10)
    # a copy of GND's track strip moved towards VDD's (same net: it only widens GND's metal), leaving
    # 0.10 um to VDD over their common length
    shift = (a.bottom - gap - b.top) if b.top <= a.bottom else (a.top + gap - b.bottom)
    top.shapes(ly.layer(*LAYERS["met3"])).insert(db.Box(b.left, b.bottom + shift, b.right, b.top + shift))
    return _write(ly, dst)


def open_x(src: Path, dst: Path) -> Path:
    ly, top = _load(src)
    top.shapes(ly.layer(*LAYERS["met3"])).erase(_track(ly, top, "X"))
    return _write(ly, dst)


def r2_long(src: Path, dst: Path, factor: float = R_FAULT) -> Path:
    """`src` is not read: the fault is in the drawing, so the layout is rebuilt with R2 x factor."""
    return build(Path(dst), r2_factor=factor)


def r2_sch(sch: Path, dst: Path, factor: float = R_FAULT, inst: str = "XR2_1") -> Path:
    """Copy of the flat LVS reference netlist with instance `inst`'s L multiplied by factor."""
    out, hit = [], 0
    for ln in Path(sch).read_text().splitlines():
        t = ln.split()
        if t and t[0] == inst:
            t = [f"L={float(x[2:]) * factor:.2f}" if x.startswith("L=") else x for x in t]
            ln, hit = " ".join(t), hit + 1
        out.append(ln)
    if hit != 1:
        raise RuntimeError(f"{sch}: {hit} lines of {inst} (expected 1)")
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(out) + "\n")
    return dst


def c1_swapped_sch(sch: Path, dst: Path, inst: str = "XC1") -> Path:
    """Copy of the flat LVS reference with C1's plates swapped (c0, the top plate, on OUT): the kit's
    netgen setup does not permute MIM pins, so LVS checks which plate is on the driven node."""
    out, hit = [], 0
    for ln in Path(sch).read_text().splitlines():
        t = ln.split()
        if t and t[0] == inst:
            t[1], t[2] = t[2], t[1]
            ln, hit = " ".join(t), hit + 1
        out.append(ln)
    if hit != 1:
        raise RuntimeError(f"{sch}: {hit} lines of {inst} (expected 1)")
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(out) + "\n")
    return dst


def tracks(src: Path, dst: Path, margin_um: float = 1.5) -> Path:
    """The track band alone: from the lowest track to the highest (+ margin), the cell's left edge to
    the right end of the longest track; a cell named TOP (what the DRC step runs on)."""
    ly, top = _load(src)
    lo, hi = _track(ly, top, TRACKS[-1]).box, _track(ly, top, TRACKS[0]).box
    m3 = ly.layer(*LAYERS["met3"])
    right = max(_track(ly, top, n).box.right for n in TRACKS)
    box = db.Box(top.bbox().left, lo.bottom - um(margin_um), right + um(margin_um), hi.top + um(margin_um))
    ci = ly.clip(top.cell_index(), box)
    top.name = TOP + "_full"
    ly.cell(ci).name = TOP
    keep = {ci} | set(ly.cell(ci).called_cells())
    for c in [c.cell_index() for c in ly.each_cell() if c.cell_index() not in keep]:
        if ly.is_valid_cell_index(c):
            ly.delete_cell(c)
    return _write(ly, dst)


def _drop(src: Path, dst: Path, prefixes: tuple) -> Path:
    ly, top = _load(src)
    for inst in list(top.each_inst()):
        if inst.cell.name.startswith(prefixes):
            inst.delete()
    # no orphan cells left behind (Magic would read and check them too)
    keep = {top.cell_index()} | set(top.called_cells())
    for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() not in keep]:
        if ly.is_valid_cell_index(ci):
            ly.delete_cell(ci)
    return _write(ly, dst)


def no_elem(src: Path, dst: Path) -> Path:
    return _drop(src, dst, ("cpe_element",))


def bare(src: Path, dst: Path) -> Path:
    return _drop(src, dst, ("cpe_element", "flt_C1u"))


FAULTS = {"spacing": spacing, "open": open_x, "r2_long": r2_long, "tracks": tracks, "bare": bare, "no_elem": no_elem}
