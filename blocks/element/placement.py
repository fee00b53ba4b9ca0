"""Layout script of `cpe_element`: devices from Magic's sky130 generators, placed and wired with
klayout.db.  `build(out_gds)` is what the sign-off flow calls (blocks/element/block.py).

  1. device_list() (from `element_sizing()`) -> cpelab.signoff.gencell runs flow/magic/gencell.tcl
     in batch Magic: one cell per device, written to devices/<cell>.gds beside the GDS.
  2. place() places the cells, draws wells, rings, contacts and wires on kit layers and writes top
     cell `cpe_element`.

Placement (0.0942 mm^2 with the current sizing): multi-finger gate-capacitor devices (nf fingers,
gate contacts on top, each with the generator's p-tap ring = p-well tap, net PW) in rows of one
array, a 2-D common centroid (the finger sequence mirrored about the middle row, each row mirrored
about its own centre), dummies at the array's four edges (dummy_plan, all terminals on PW); the
ladder's resistors as one interdigitated array of 0.35 um segments with dummies at its row ends
(blocks.element.resarray), the bulk limiter Rlim above it, beside the deep n-well.  ONE isolated p-well (deep n-well 64/18, n-well ring 64/20 with
an n-tap ring, net DNW, hvi over the region), the resistors on the substrate outside it (body RET),
a p-tap guard ring with met1 (RET) around everything.
Issue 8: the p-well taps reach the PW trunk (met1) through a met2 line; Rlim joins the PW trunk to
the VB pin.  Every resistor's own ring is strapped in met1 to the outer ring (RET), so nothing
reaches its net only through the substrate (cpelab.signoff.connect checks it).  Pins are pin-purpose
shapes with labels at the cell edge: IN (met2, top), VB (met2, top), DNW (met2, left), RET (met1,
bottom); the label PW on the p-well taps stays an internal net name (flow/magic/flatten.tcl makes
labels ports only in a layout without pin shapes).

netgen (kit setup) merges parallel MOSFETs adding W (nf is ignored) and series resistors adding L;
the sign-off flow's own device comparison (cpelab.signoff.lvs) also requires equal finger counts
and sizes, which this placement gives: one finger per schematic unit `W=w nf=1 m=nf`.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from cpelab.signoff import gencell
from cpelab.signoff.layers import SKY130
from cpelab.spice import BUILD

from .sizing import element_sizing, Sizing

OUT = BUILD / "element" / "layout"
TOP = "cpe_element"
PINS = ("IN", "RET", "VB", "DNW")
PIN_W = 1000       # nm, width of a pin shape at the cell edge

L = SKY130         # kit layers (layer, datatype)

UM = 1000          # dbu per um (dbu = 1 nm)
GAP = 300          # nm between unit bounding boxes in the array (psdm spacing needs >= 0.26 um)


def um(x: float) -> int:
    """um -> dbu, snapped to the 5 nm manufacturing grid."""
    return int(round(x * UM / 5.0)) * 5


# ----------------------------------------------------------------------------------------------
# step 1: Magic device generation script
# ----------------------------------------------------------------------------------------------

def device_list(s: Sizing | None = None) -> dict:
    """{cell name: (kit generator, params)} for cpelab.signoff.gencell, from the sizing."""
    s = s or element_sizing()
    return device_specs_rows(s, row_plan(s)[0])


# ----------------------------------------------------------------------------------------------
# step 2: placement and wiring
# ----------------------------------------------------------------------------------------------

def _boxes(region: db.Region):
    return [p.bbox() for p in region.each()]


def contacts(cell, layer, box: db.Box, size: int, pitch: int, encl: int):
    """Square cuts on a global grid of `pitch`, kept where cut+encl fits inside `box`."""
    out = []
    x0 = math.ceil((box.left + encl) / pitch) * pitch
    y0 = math.ceil((box.bottom + encl) / pitch) * pitch
    x = x0
    while x + size + encl <= box.right:
        y = y0
        while y + size + encl <= box.top:
            out.append(db.Box(x, y, x + size, y + size))
            y += pitch
        x += pitch
    for b in out:
        cell.shapes(layer).insert(b)
    return len(out)


@dataclass
class Ctx:
    ly: db.Layout
    top: db.Cell
    lay: dict = field(default_factory=dict)

    def box(self, name, b: db.Box):
        # snap outward to the 5 nm grid
        b = db.Box(b.left // 5 * 5, b.bottom // 5 * 5, -((-b.right) // 5) * 5, -((-b.top) // 5) * 5)
        self.top.shapes(self.lay[name]).insert(b)

    def label(self, name, text, x, y):
        self.top.shapes(self.lay[name]).insert(db.Text(text, db.Trans(x // 5 * 5, y // 5 * 5)))

    def licons(self, b):      # licon 0.17, spacing 0.17 (pitch 0.34), enclosure 0.12 in tap/li
        return contacts(self.top, self.lay["licon"], b, 170, 340, 120)

    def mcons(self, b):       # mcon 0.17, spacing 0.19 (pitch 0.36), met1 enclosure 0.06
        return contacts(self.top, self.lay["mcon"], b, 170, 360, 60)

    def via1s(self, b):       # via1 0.15, spacing 0.17 (pitch 0.32), enclosure 0.085
        return contacts(self.top, self.lay["via1"], b, 150, 320, 90)

    def m1_via_m2(self, b):
        self.box("met1", b); self.box("met2", b); self.via1s(b)

    def tap_ring(self, inner: db.Box, width: int, implant: str, met1: bool, met1_sides=(0, 1, 2, 3)):
        """Tap ring with licons and li (and met1 + mcons if met1) around `inner`."""
        o = inner.enlarged(width, width)
        sides = [db.Box(o.left, o.bottom, o.right, inner.bottom), db.Box(o.left, inner.top, o.right, o.top),
                 db.Box(o.left, inner.bottom, inner.left, inner.top), db.Box(inner.right, inner.bottom, o.right, inner.top)]
        for b in sides:
            self.box("tap", b)
            self.box("li", b)
            self.box(implant, b.enlarged(125, 125))
            self.licons(b)
        for i, b in enumerate(sides):
            if met1 and i in met1_sides:
                self.box("met1", b)
                self.mcons(b)
        return o


def _cell_features(ly: db.Layout, cell: db.Cell, lay: dict):
    f = {"bbox": cell.bbox()}
    m1 = _boxes(db.Region(cell.begin_shapes_rec(lay["met1"])).merged())
    f["m1"] = m1
    li = db.Region(cell.begin_shapes_rec(lay["li"])).merged()
    ring = max(li.each(), key=lambda p: p.bbox().area())
    f["ring"] = ring.bbox()
    f["ring_region"] = db.Region(ring)
    return f


# ==============================================================================================
# Multi-finger gate capacitors in rows, resistors stacked beside the array.
# ==============================================================================================
#
# Each row of the array holds runs of fingers; a run of one capacitor is ONE generated device
# (nfet_g5v0d10v5, nf fingers, gate contacts on top only, its own p-tap ring = p-well tap, VB).
# The capacitors are laid out symmetrically about the array's middle row (C1 in the outer rows,
# the smallest in the middle) and each row symmetrically about its own centre, so each
# capacitor's centroid sits at the array centre in x and y (centroid_offsets).
# Wiring: a met1 gate bar over each device's top gate contacts and a met1 bar joining its
# source/drain strips at the bottom; met1 stubs in the middle of every finger drop through via1
# onto met2 lines that run over the row: gate nets to the right (met1 trunks beside the deep
# n-well, one per net), RET to the left (onto the guard ring's met1).  The resistor array stands
# right of the trunks and connects to them with met2 tracks (blocks.element.resarray).

FINGER_PITCH = 20290     # nm, measured on the generator's output for L = 20 um
DEV_END = 2000           # nm, ring + end overhead of one device (width - nf * pitch)
DEV_H_EXTRA = 2280       # nm, device height - W (botc 0)

# Dummies at the capacitor array's edges (issue 8): at both ends of every row a one-finger device
# of the row's end-finger width W and a short gate (DUMMY_L), and below and above the array a row
# of fingers of the array's gate length (20 um) and the kit's smallest width (DUMMY_W).  Each dummy
# matches the edge it faces over that edge's whole length (W along the row ends, L along the top and
# bottom rows), so the outer fingers have a gate-and-diffusion neighbour beyond their ring as the
# inner ones do, and every active gate moves the dummy's depth further from the n-well ring (well
# proximity); the other dimension is kept short because a full 20 x 20 um dummy finger on every
# side costs 0.0125 mm^2 (0.104 mm^2 in all, over the 0.1 mm^2 limit).  Every terminal of a dummy
# (gate, source/drain and body) is on PW, the p-well it sits in: no voltage across its oxide or its
# junctions, so it carries no current and adds no capacitance to any signal node (IN, g1..g4, RET);
# gate or source/drain on RET instead would put up to 0.5 pF per dummy between RET and PW, in series
# with the bulk limiter, which the ladder's fit does not know about.
DUMMY_L = 1.0            # um, gate length of the row-end dummies
DUMMY_W = 0.42           # um, finger width of the top and bottom dummy rows (kit minimum)


def dummy_plan(s: Sizing, rows=None) -> dict:
    """The capacitor array's dummies: {"x": [(row, side, W)], "y": [(side, nf)]}, from the row plan."""
    rows = rows if rows is not None else row_plan(s)[0]
    w = {c.name: c.w for c in s.caps}
    xs = []
    for i, r in enumerate(rows):
        xs += [(i, "left", w[r[0][0]]), (i, "right", w[r[-1][0]])]
    nf = max(sum(n for _, n in r) for r in rows)
    return {"x": xs, "y": [("bottom", nf), ("top", nf)]}


def dummy_cells(s: Sizing, rows) -> dict:
    """{cell name: (generator, params)} of the dummy devices."""
    dp = dummy_plan(s, rows)
    out = {}
    for _, _, w in dp["x"]:
        out[f"dev_DX_w{w:.2f}".replace(".", "p")] = ("sky130_fd_pr__nfet_g5v0d10v5",
                                                      {"w": f"{w:.2f}", "l": f"{DUMMY_L:.2f}", "nf": 1, "guard": 1, "botc": 0})
    for _, nf in dp["y"]:
        out[f"dev_DY_nf{nf}"] = ("sky130_fd_pr__nfet_g5v0d10v5",
                                 {"w": f"{DUMMY_W:.2f}", "l": "20.00", "nf": nf, "guard": 1, "botc": 0})
    return out


def _centred(chunk: list, order: list) -> list:
    """One row's fingers rearranged mirror-symmetric about the row's centre: each capacitor's
    fingers split into a left and a right run (the largest outermost, the smallest in the middle,
    where its two halves join into one run).  An odd count puts its extra finger on the left for
    every other capacitor and on the right for the rest, so the row stays balanced."""
    count = {n: chunk.count(n) for n in order if n in chunk}
    left, right = [], []
    for i, (n, c) in enumerate(count.items()):
        a = c - c // 2 if i % 2 == 0 else c // 2
        left += [n] * a
        right = [n] * (c - a) + right
    return left + right


def centroid_offsets(rows, pitch_x: float = 1.0, pitch_y: float = 1.0) -> dict:
    """{cap: (dx, dy)}: each capacitor's finger centroid minus the array's centre, in finger
    pitches (x) and rows (y), from a row plan (rows of runs, every row centred on its middle)."""
    acc = {}
    ny = len(rows)
    for ri, row in enumerate(rows):
        nrow = sum(nf for _, nf in row)
        x = -(nrow - 1) / 2
        for n, nf in row:
            for j in range(nf):
                sx, sy, c = acc.get(n, (0.0, 0.0, 0))
                acc[n] = (sx + (x + j) * pitch_x, sy + (ri - (ny - 1) / 2) * pitch_y, c + 1)
            x += nf
    return {n: (sx / c, sy / c) for n, (sx, sy, c) in acc.items()}


def row_plan(s: Sizing, k: int | None = None, centred: bool = True):
    """Rows of (cap name, nf) runs, and the fingers per row.  k=None picks the most compact k.
    The finger sequence is mirrored about the middle row (y); with `centred` each row is also
    mirrored about its own centre (x): a 2-D common-centroid arrangement (centroid_offsets)."""
    caps = sorted(s.caps, key=lambda c: -c.nf)
    order = [c.name for c in caps]
    ntot = sum(c.nf for c in caps)

    def plan(k):
        seq = []
        halves = [(c.name, c.nf - c.nf // 2, c.nf // 2) for c in caps]
        for n, a, _ in halves:
            seq += [n] * a
        for n, _, b in reversed(halves):
            seq += [n] * b
        rows = []
        for i in range(0, len(seq), k):
            chunk = seq[i:i + k]
            runs = []
            for n in (_centred(chunk, order) if centred else chunk):
                if runs and runs[-1][0] == n:
                    runs[-1][1] += 1
                else:
                    runs.append([n, 1])
            rows.append([tuple(r) for r in runs])
        return rows

    def est(k):
        rows = plan(k)
        # periphery measured on built layouts: ~45 um across (rings, trunks, resistor column),
        # ~16 um up (rings); the resistor column must fit beside the array
        w = max(sum(nf * FINGER_PITCH + DEV_END + GAP for _, nf in r) for r in rows) + 45000 \
            + 2 * (int(DUMMY_L * 1000) + 1630 + GAP)
        hmax = max(c.w for c in caps) * 1000 + DEV_H_EXTRA + GAP
        # resistor array (rows of ~24 um segments with ~4 um channels) and the limiter cell on top
        from .resarray import NROWS
        res_h = NROWS * (max(r.l for r in s.res) * 1000 + 4160) + (NROWS + 1) * 4000 + \
            ((s.lim.l * 1000 + 8700) if s.lim is not None else 0)
        h = max(len(rows) * hmax + 2 * (int(DUMMY_W * 1000) + 1620 + GAP), res_h) + 16000
        return w * h
    if k is None:
        k = min(range(4, max(5, ntot // 2)), key=est)
    return plan(k), k


def device_specs_rows(s: Sizing, rows) -> dict:
    """{cell name: (generator, params)}: one multi-finger device per run of a row, one resistor
    device (nx series segments) per resistor."""
    caps = {c.name: c for c in s.caps}
    specs = {}
    for row in rows:
        for n, nf in row:
            c = caps[n]
            specs[f"dev_{n}_nf{nf}"] = ("sky130_fd_pr__nfet_g5v0d10v5",
                                        {"w": f"{c.w:.2f}", "l": f"{c.l:.2f}", "nf": nf, "guard": 1, "botc": 0})
    from . import resarray
    specs.update(resarray.device_specs(resarray.plan(s)))
    if s.lim is not None:
        r = s.lim
        specs[f"dev_{r.name}"] = (f"sky130_fd_pr__{r.model}",
                                  {"w": f"{r.w:.2f}", "l": f"{r.l:.2f}", "nx": r.nseg, "guard": 1})
    specs.update(dummy_cells(s, rows))
    return specs


def _res_pads(f):
    pads = f["m1"]
    xs = sorted({b.left for b in pads})
    bot = [min((b for b in pads if b.left == xx), key=lambda b: b.bottom) for xx in xs]
    tp = [max((b for b in pads if b.left == xx), key=lambda b: b.bottom) for xx in xs]
    return bot, tp


def place(out_gds: Path | None = None, s: Sizing | None = None, devdir: Path | None = None,
                      k: int | None = None) -> dict:
    s = s or element_sizing()
    devdir = devdir or OUT / "devices"
    out_gds = out_gds or OUT / f"{TOP}.gds"
    rows, k = row_plan(s, k)
    ly = db.Layout()
    ly.dbu = 0.001
    for gds in sorted(devdir.glob("dev_*.gds")):
        ly.read(str(gds))
    lay = {kk: ly.layer(*v) for kk, v in L.items()}
    top = ly.create_cell(TOP)
    cx = Ctx(ly, top, lay)
    names = device_specs_rows(s, rows)
    cells, feat = {}, {}
    for n in names:
        c = ly.cell(n)
        if c is None:
            raise RuntimeError(f"device cell {n} missing in {devdir}: run the generation step")
        cells[n], feat[n] = c, _cell_features(ly, c, lay)

    gate_net = {c.name: ("IN" if c.name == "Cp" else "g" + c.name[1:]) for c in s.caps}
    nets = [gate_net[c.name] for c in s.caps]
    # ---------------- array (with its dummies) ----------------
    dp = dummy_plan(s, rows)
    dx_name = {(ri, side): f"dev_DX_w{w:.2f}".replace(".", "p") for ri, side, w in dp["x"]}
    dy_name = {side: f"dev_DY_nf{nf}" for side, nf in dp["y"]}
    row_h = max(feat[f"dev_{n}_nf{nf}"]["bbox"].height() for r in rows for n, nf in r)
    devices = []       # (row index, cap, box, feat, origin)
    dummies = []       # (row index, cell name, box, feat, origin); rows -1 and len(rows): the y dummies
    x_in = feat[dx_name[(0, "left")]]["bbox"].width() + GAP     # first active finger's device x

    def put(cn, x, y):
        bb = feat[cn]["bbox"]
        o = (x - bb.left, y - bb.bottom)
        top.insert(db.CellInstArray(cells[cn].cell_index(), db.Trans(*o)))
        return bb.moved(*o), o

    y = 0
    b, o = put(dy_name["bottom"], x_in, y)
    dummies.append((-1, dy_name["bottom"], b, feat[dy_name["bottom"]], o))
    y += b.height() + GAP
    for ri, row in enumerate(rows):
        x = 0
        b, o = put(dx_name[(ri, "left")], x, y)
        dummies.append((ri, dx_name[(ri, "left")], b, feat[dx_name[(ri, "left")]], o))
        x += b.width() + GAP
        for n, nf in row:
            cn = f"dev_{n}_nf{nf}"
            b, o = put(cn, x, y)
            devices.append((ri, n, b, feat[cn], o))
            x += b.width() + GAP
        b, o = put(dx_name[(ri, "right")], x, y)
        dummies.append((ri, dx_name[(ri, "right")], b, feat[dx_name[(ri, "right")]], o))
        y += row_h + GAP
    b, o = put(dy_name["top"], x_in, y)
    dummies.append((len(rows), dy_name["top"], b, feat[dy_name["top"]], o))
    # dummy ties: gate and source/drain met1 merged and joined to the device's own ring (PW)
    for ri, cn, box, f, o in dummies:
        m1 = [bb.moved(*o) for bb in f["m1"]]
        ring = f["ring"].moved(*o)
        tie = db.Box(min(bb.left for bb in m1), min(bb.bottom for bb in m1), max(bb.right for bb in m1),
                     ring.top - 85)
        if ri in (-1, len(rows)):          # y dummies: the whole finger row is 1 um tall
            cx.box("met1", tie)
        else:                              # x dummies: S/D strips and the gate strip at the top
            cx.box("met1", db.Box(tie.left, max(bb.bottom for bb in m1 if bb.width() > bb.height()) - 400,
                                  tie.right, tie.top))
        c = _ring_mcon(cx, f["ring_region"].moved(*o), db.Box(tie.left, ring.top - 300, tie.right, ring.top))
        cx.box("met1", db.Box(tie.left, tie.top - 100, tie.right, c.y + 145))
    arr = db.Box()
    for d in devices + dummies:
        arr += d[2]
    # DNW, n-well ring, n-taps, hvi
    hole = arr.enlarged(um(1.0), um(1.0))         # unit p-taps -> n-well hole
    nw_out = hole.enlarged(um(1.9), um(1.9))       # n-well ring 1.9 um wide
    dnw = nw_out.enlarged(-um(0.45), -um(0.45))    # dnwell edge: 0.45 in from outside, 1.45 from hole
    cx.box("dnwell", dnw)
    for b in [db.Box(nw_out.left, nw_out.bottom, nw_out.right, hole.bottom),
              db.Box(nw_out.left, hole.top, nw_out.right, nw_out.top),
              db.Box(nw_out.left, hole.bottom, hole.left, hole.top),
              db.Box(hole.right, hole.bottom, nw_out.right, hole.top)]:
        cx.box("nwell", b)
    ntap_out = cx.tap_ring(hole.enlarged(um(0.6), um(0.6)), um(0.8), "nsdm", met1=False)
    hvi = nw_out.enlarged(um(0.6), um(0.6))
    cx.box("hvi", hvi)

    # trunks (met1 verticals) right of the isolated region, one per gate net
    TW = 1000
    body = "PW" if s.lim is not None else "VB"
    tnets = nets + (["PW"] if s.lim is not None else [])
    trunk_x = {n: hvi.right + um(1.5) + i * um(1.5) for i, n in enumerate(tnets)}
    trunk_y = {n: [] for n in tnets}
    ret_x_left = None            # filled after the guard ring is known: lines extend to it
    ret_lines = []               # (y0, y1, x_max)

    # per device wiring
    for ri, n, box, f, o in devices:
        m1 = [b.moved(*o) for b in f["m1"]]
        gstr = [b for b in m1 if b.width() > b.height()]          # per-finger gate strips (top)
        sd = [b for b in m1 if b.height() >= b.width()]
        gb = db.Box(min(b.left for b in gstr), min(b.bottom for b in gstr),
                    max(b.right for b in gstr), max(b.top for b in gstr) + 300)
        cx.box("met1", gb)
        sd_bot = min(b.bottom for b in sd)
        bb = db.Box(min(b.left for b in sd), sd_bot - 300, max(b.right for b in sd), sd_bot + 230)
        cx.box("met1", bb)
        # line slots over this row
        row_y0 = box.bottom
        y_ret = row_y0 + um(2.0)
        slot = {net: row_y0 + um(4.5) + i * um(2.5) for i, net in enumerate(nets)}
        net = gate_net[n]
        yl = slot[net]
        for g in gstr:
            xc = (g.left + g.right) // 2
            cx.box("met1", db.Box(xc - 250, yl, xc + 250, gb.bottom + 100))
            cx.m1_via_m2(db.Box(xc - 500, yl, xc + 500, yl + um(1.0)))
            cx.box("met1", db.Box(xc - 250 + um(3.0), bb.top - 100, xc + 250 + um(3.0), y_ret + um(1.0)))
            cx.m1_via_m2(db.Box(xc - 500 + um(3.0), y_ret, xc + 500 + um(3.0), y_ret + um(1.0)))
        xs = [(g.left + g.right) // 2 for g in gstr]
        cx.box("met2", db.Box(min(xs) - 500, yl, trunk_x[net] + TW // 2, yl + um(1.0)))
        cx.m1_via_m2(db.Box(trunk_x[net] - TW // 2, yl, trunk_x[net] + TW // 2, yl + um(1.0)))
        trunk_y[net].append(yl)
        ret_lines.append((y_ret, y_ret + um(1.0), max(xs) + um(3.0) + 500))
    # PW: li jumpers between neighbouring device rings in a row (dummies included), and between rows
    # (left column: the row-end dummies, and the y-dummy rows to their neighbouring row)
    by_row = {}
    for d in sorted(devices + dummies, key=lambda d: (d[0], d[2].left)):
        by_row.setdefault(d[0], []).append(d)
    for ri, ds in by_row.items():
        for a, b in zip(ds, ds[1:]):
            ra, rb = a[3]["ring"].moved(*a[4]), b[3]["ring"].moved(*b[4])
            yb = max(ra.bottom, rb.bottom)
            cx.box("li", db.Box(ra.right - 170, yb, rb.left + 170, yb + 1000))
    for ri in sorted(by_row)[:-1]:
        a, b = by_row[ri][0], by_row[ri + 1][0]
        ra, rb = a[3]["ring"].moved(*a[4]), b[3]["ring"].moved(*b[4])
        xl = max(ra.left, rb.left)
        cx.box("li", db.Box(xl, ra.top - 170, xl + 1000, rb.bottom + 170))

    # the p-well (device p-tap rings, joined by the li jumpers above) to the PW trunk: met1 on the
    # right ring side of the top row's last device, via1, a met2 line above that row's net slots
    if s.lim is not None:
        d = by_row[len(rows) - 1][-1]          # the top active row's right-end dummy
        ring = d[3]["ring"].moved(*d[4])
        yp = d[2].bottom + um(4.5) + len(nets) * um(2.5)
        c = _ring_mcon(cx, d[3]["ring_region"].moved(*d[4]), db.Box(ring.right - 1000, yp, ring.right, yp + um(1.0)))
        pad = db.Box(ring.right + 300, yp, ring.right + 1300, yp + um(1.0))
        cx.box("met1", db.Box(c.x - 145, yp, pad.right, yp + um(1.0)))
        cx.m1_via_m2(pad)
        cx.box("met2", db.Box(pad.left, yp, trunk_x["PW"] + TW // 2, yp + um(1.0)))
        cx.m1_via_m2(db.Box(trunk_x["PW"] - TW // 2, yp, trunk_x["PW"] + TW // 2, yp + um(1.0)))
        trunk_y["PW"].append(yp)

    # ---------------- resistors: the interdigitated array right of the trunks, the limiter above ----
    from . import resarray
    rplan = resarray.plan(s)
    rx0 = max(trunk_x.values()) + um(3.0)
    res_rings = []                # resistor guard rings: strapped to the outer ring's met1 (RET)
    # the array's own p-tap ring (RET) 1 um outside its implants; RET tracks end on its right side's met1
    seg_cells = {n: cells[n] for n in resarray.device_specs(rplan)}
    # first pass to learn the array's size (drawn into a scratch cell), then the real one
    scratch = ly.create_cell("_scratch")
    sc = Ctx(ly, scratch, lay)
    blocked = [(y, y + um(1.0)) for ys in trunk_y.values() for y in ys]
    probe = resarray.draw(sc, rplan, seg_cells, 0, arr.bottom, {n: -5000 for n in trunk_x}, 10 ** 6, blocked)
    ly.delete_cell(scratch.cell_index())
    aw = probe["box"].width()
    ring_in = db.Box(rx0, arr.bottom, rx0 + aw + um(2.0), arr.bottom + probe["box"].height())
    ring_out = ring_in.enlarged(um(0.6), um(0.6))
    x_arr = rx0 + um(1.0) + 460
    ret_x = ring_in.right + um(0.3)
    info = resarray.draw(cx, rplan, seg_cells, x_arr, ring_in.bottom, trunk_x, ret_x, blocked)
    cx.tap_ring(ring_in, um(0.6), "psdm", met1=True, met1_sides=(3,))
    array_ring = ring_out          # its right side has met1 and mcons already (tap_ring)
    for net, ys in info["trunk_y"].items():
        trunk_y[net] += ys
    # end dummies: both heads tied in li to the ring side beside them (RET)
    for side, h in info["dummy_heads"]:
        if side == "left":
            cx.box("li", db.Box(ring_in.left - 100, h.bottom + 300, h.right, h.top - 300))
        else:
            cx.box("li", db.Box(h.left, h.bottom + 300, ring_in.right + 100, h.top - 300))
    ry = ring_out.top + um(3.0)
    vb_up = None                  # (x, y) where the VB line leaves the limiter upwards
    for r in ([s.lim] if s.lim is not None else []):
        cn = f"dev_{r.name}"
        f = feat[cn]
        bb = f["bbox"]
        o = (rx0 - bb.left, ry - bb.bottom)
        top.insert(db.CellInstArray(cells[cn].cell_index(), db.Trans(*o)))
        ring = f["ring"].moved(*o)
        rbox = bb.moved(*o)
        ry += bb.height() + um(3.0)
        res_rings.append((ring, f["ring_region"].moved(*o)))
        bot, tp = _res_pads({"m1": [b.moved(*o) for b in f["m1"]]})
        start, end = bot[0], tp[0]
        net_a = "PW"
        # terminal a: met1 left out of the cell, via1, met2 left to its trunk (lower half of the pad)
        ya = start.bottom + 100
        xv = rbox.left - um(1.5)
        cx.box("met1", db.Box(xv - 500, ya, start.right, ya + 500))
        cx.m1_via_m2(db.Box(xv - 500, ya - 250, xv + 500, ya + 750))
        cx.box("met2", db.Box(trunk_x[net_a] - TW // 2, ya - 250, xv + 500, ya + 750))
        cx.m1_via_m2(db.Box(trunk_x[net_a] - TW // 2, ya - 250, trunk_x[net_a] + TW // 2, ya + 750))
        trunk_y[net_a].append(ya - 250)
        # the limiter is the column's top cell: its VB end leaves right of the cell and goes
        # straight up to the cell edge in met2 (drawn after the guard ring)
        yb = end.top - 600
        xr = rbox.right + um(0.8)
        cx.box("met1", db.Box(end.left, yb, xr + 500, yb + 500))
        cx.m1_via_m2(db.Box(xr - 500, yb - 250, xr + 500, yb + 750))
        vb_up = (xr, yb - 250)
    for net, ys in trunk_y.items():
        if ys:
            cx.box("met1", db.Box(trunk_x[net] - TW // 2, min(ys), trunk_x[net] + TW // 2, max(ys) + um(1.0)))

    # ---------------- guard ring, RET lines, pins ----------------
    content = db.Box()
    for inst in top.each_inst():
        content += inst.bbox()
    for kk in ("hvi", "met1", "met2"):
        content += db.Region(top.shapes(lay[kk])).bbox()
    g_in = content.enlarged(um(1.0), um(1.0))
    g_out = cx.tap_ring(g_in, um(0.8), "psdm", met1=True)
    for y0, y1, xm in ret_lines:
        cx.box("met2", db.Box(g_out.left, y0, xm, y1))
        cx.m1_via_m2(db.Box(g_out.left, y0, g_in.left, y1))
    bound = g_out.enlarged(um(0.2), um(0.2))
    cx.box("bound", bound)
    # every resistor's own p-tap ring to the outer ring in metal (RET): mcons on the ring's right
    # side, a met1 strap to the outer ring's right side at the ring's mid height
    yc = array_ring.center().y
    cx.box("met1", db.Box(array_ring.right - um(0.6), yc - 500, g_out.right, yc + 500))
    for ring, rr in res_rings:
        yc = ring.center().y
        c = _ring_mcon(cx, rr, db.Box(ring.right - 1000, yc - 500, ring.right, yc + 500))
        cx.box("met1", db.Box(c.x - 145, yc - 500, g_out.right, yc + 500))
    # pins: pin-purpose shapes with labels, each reaching the cell edge (bound) on met1 or met2
    d0 = devices[0]
    r0 = d0[3]["ring"].moved(*d0[4])
    cx.label("li_lbl", body, r0.left + 85, r0.center().y)
    # IN: the IN trunk (met1) up to just inside the guard ring, via1, met2 over the ring to the top edge
    xi = trunk_x["IN"]
    cx.box("met1", db.Box(xi - TW // 2, max(trunk_y["IN"]), xi + TW // 2, g_in.top - um(0.5)))
    cx.m1_via_m2(db.Box(xi - TW // 2, g_in.top - um(1.5), xi + TW // 2, g_in.top - um(0.5)))
    _pin(cx, "met2", "IN", db.Box(xi - TW // 2, g_in.top - um(1.5), xi + TW // 2, bound.top))
    # VB: met2 from the limiter's VB end up to the top edge
    if vb_up is not None:
        xv, yv = vb_up
        # the met2 line runs up from the limiter; the pin shape (and its label) is its last 2.5 um at
        # the top edge, so that the label sits nearest the top edge (a top level reads the side from it)
        cx.box("met2", db.Box(xv - 500, yv, xv + 500, bound.top))
        _pin(cx, "met2", "VB", db.Box(xv - 500, bound.top - 2500, xv + 500, bound.top))
    # RET: the outer ring's met1, extended to the bottom edge
    xr = g_out.center().x
    _pin(cx, "met1", "RET", db.Box(xr - PIN_W // 2, bound.bottom, xr + PIN_W // 2, g_out.bottom + um(0.8)))
    # DNW: met1 + mcons on the n-tap ring's left side, via1, met2 left over the guard ring to the edge
    yd = arr.bottom + um(8.0)
    npad = db.Box(ntap_out.left, yd, ntap_out.left + um(0.8), yd + um(1.0))
    cx.mcons(npad)
    cx.m1_via_m2(npad)
    _pin(cx, "met2", "DNW", db.Box(bound.left, yd, npad.right, yd + um(1.0)))

    out_gds.parent.mkdir(parents=True, exist_ok=True)
    keep = set([top.cell_index()]) | set(top.called_cells())
    for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() not in keep]:
        if ly.is_valid_cell_index(ci):
            ly.delete_cell(ci)
    ly.write(str(out_gds))
    bb = top.bbox()
    return {"gds": out_gds, "bbox_um": (bb.width() / UM, bb.height() / UM),
            "area_mm2": bb.width() * bb.height() / 1e12, "fingers_per_row": k,
            "rows": [" ".join(f"{n}x{nf}" for n, nf in r) for r in rows],
            "devices": len(devices), "gate_area_um2": s.gate_area_um2()}


def _ring_mcon(cx: Ctx, ring_region: db.Region, window: db.Box) -> db.Point:
    """One mcon (with its met1) at the centre of the ring's li inside `window`."""
    strip = (ring_region & db.Region(window)).bbox()
    if strip.empty():
        raise RuntimeError(f"no ring li inside {window}")
    c = strip.center()
    x, y = c.x // 5 * 5, c.y // 5 * 5
    cx.top.shapes(cx.lay["mcon"]).insert(db.Box(x - 85, y - 85, x + 85, y + 85))
    cx.box("met1", db.Box(x - 145, y - 145, x + 145, y + 145))
    return db.Point(x, y)


def _pin(cx: Ctx, metal: str, net: str, b: db.Box):
    """The wire `b` on `metal`, its pin-purpose shape at the cell edge and the pin label."""
    cx.box(metal, b)
    pin, lbl = {"met1": ("m1_pin", "m1_lbl"), "met2": ("m2_pin", "m2_lbl")}[metal]
    cx.box(pin, b)
    c = b.center()
    cx.label(lbl, net, c.x, c.y)


def generate_devices(devdir: Path | None = None, s: Sizing | None = None) -> Path:
    """Step 1: every device cell of the sizing from the kit generators (batch Magic)."""
    return gencell.generate(device_list(s), devdir or OUT / "devices")


def build(out_gds: Path, s: Sizing | None = None) -> Path:
    """Steps 1 and 2 into out_gds's folder (devices/ beside it); layout_info.txt beside the GDS."""
    out_gds = Path(out_gds)
    s = s or element_sizing()
    devdir = generate_devices(out_gds.parent / "devices", s)
    info = place(out_gds, s, devdir)
    (out_gds.parent / "layout_info.txt").write_text("\n".join(f"{k}: {v}" for k, v in info.items()) + "\n")
    return info["gds"]
