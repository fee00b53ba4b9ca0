"""Layout script of `frac_lpf`: the element's own layout (built by the element block's layout builder,
through the registry) as a subcell, the follower, the bias mirror, the resistors and Cb from Magic's
sky130 generators (cpelab.signoff.gencell), wired with klayout.db.  `build(out_gds)` is what the
sign-off flow calls (blocks/filter/block.py).

Floor plan (um): the element at the origin (its bounding box about 423 x 236); right of it one row of
devices on y = 0: Ra, M1 (follower, W 40 L 1), Rbias, M2, M3 (W 10 L 4), Rb (two segments, one guard
ring), then the six Cb units.  Below everything: one horizontal met3 track per net.  Every terminal
is stacked up to met2 (devices: a met2 vertical down to its net's track, via2) or to met4 (the
element's terminals, whose met2 lines must not be crossed: a met4 vertical down, via3); the element
has no met3 or met4, so its terminals are reached from above.  The element's labels are removed from
the copy (its pins become nets of the filter); the filter's labels are on the met3 tracks.

Nets: IN (Ra), X (Ra, element IN, M1 gate), Y (M1 source and n-well, M2 drain, Rb), VBP (M2/M3 gates,
M3 drain, Rbias), OUT (Rb, Cb top plates), VDD (M2/M3 sources and wells, element DNW), VB (element
VB), GND (M1 drain, Rbias, resistor guard rings, Cb bottom plates, element RET).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from cpelab import blocks
from cpelab.signoff import gencell
from cpelab.spice import BUILD

from .design import CB_UNITS, Design, design, mim_side, segments
from .schematic import M1, M2, M3, RBIAS

OUT = BUILD / "filter" / "layout"
TOP = "frac_lpf"
PINS = ("IN", "OUT", "VB", "VDD", "GND")
LAYERS = dict(nwell=(64, 20), li=(67, 20), mcon=(67, 44), met1=(68, 20), via1=(68, 44), met2=(69, 20),
              via2=(69, 44), met3=(70, 20), m3_lbl=(70, 5), m3_pin=(70, 16), via3=(70, 44), met4=(71, 20),
              bound=(235, 4))
LABEL_LAYERS = ((67, 5), (67, 16), (68, 5), (68, 16), (69, 5), (69, 16), (70, 5), (70, 16), (71, 5), (71, 16))
# top to bottom.  The stop band is at -80..-110 dB over 0.4-4 MHz, so the layout must not couple IN
# or X into OUT (0.03 fF from IN to OUT alone would give -100 dB): IN's track is a stub at Ra, X's
# ends at M1's gate, left of every OUT drop, and OUT's track is the lowest, so no other drop crosses it.
TRACKS = ("IN", "X", "VB", "VDD", "GND", "VBP", "Y", "OUT")
LONG_PINS = ("VB", "VDD", "GND")     # pins whose track runs to the left edge of the cell
TRACK_Y0 = -10.0            # um, first track (below the element's guard ring at -5.5)
TRACK_PITCH = 3.0
TRACK_W = 0.8
X_DEV = 432.0               # um, first device right of the element
GAP = 14.0                  # um between device origins (room for the met2 jogs)
ORDER = ("via1", "via2", "via3")


def um(x: float) -> int:
    return int(round(x * 1000 / 5.0)) * 5


def device_list(d: Design | None = None) -> dict:
    d = d or design()
    _, la = segments(d.ra)
    nb, lb = segments(d.rb)
    _, lbias = segments(RBIAS)
    side = mim_side(d.cb / CB_UNITS)
    if nb != 2:
        raise ValueError(f"layout drawn for Rb in 2 segments; the design has {nb}")
    res = lambda l, n: ("sky130_fd_pr__res_xhigh_po_0p35", {"w": "0.35", "l": f"{l:.2f}", "nx": n, "guard": 1})
    pf = lambda m: ("sky130_fd_pr__pfet_g5v0d10v5", {"w": f"{m['w']:.2f}", "l": f"{m['l']:.2f}", "nf": 1, "guard": 1})
    if M2 != M3:
        raise ValueError("layout draws M2 and M3 from one cell")
    return {"dev_Ra": res(la, 1), "dev_Rb": res(lb, 2), "dev_Rbias": res(lbias, 1),
            "dev_M1": pf(M1), "dev_M23": pf(M2),
            "dev_Cb": ("sky130_fd_pr__cap_mim_m3_1", {"w": f"{side:.2f}", "l": f"{side:.2f}"})}


class Draw:
    def __init__(self, ly: db.Layout, top: db.Cell):
        self.ly, self.top = ly, top
        self.l = {k: ly.layer(*v) for k, v in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.l[layer]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def sq(self, layer, x, y, a):
        """Square of side a centred on (x, y) snapped to the 5 nm grid (so that a cut keeps its exact size)."""
        x, y = round(x * 200) / 200, round(y * 200) / 200
        self.box(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)

    def stack(self, x, y, frm: str, to: str):
        """Contacts and pads from layer `frm` (li, met1, met2, met3) up to `to` at (x, y)."""
        seq = ["li", "met1", "met2", "met3", "met4"]
        cut = {"li": ("mcon", 0.17), "met1": ("via1", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
        pad = {"met1": 0.4, "met2": 0.45, "met3": 0.6, "met4": 0.6}
        for a, b in zip(seq[seq.index(frm):seq.index(to)], seq[seq.index(frm) + 1:seq.index(to) + 1]):
            c, s = cut[a]
            self.sq(c, x, y, s)
            if a != "li":
                self.sq(a, x, y, pad[a])
            self.sq(b, x, y, pad[b])

    def label(self, text, x, y):
        for k in ("m3_lbl", "m3_pin"):
            self.top.shapes(self.l[k]).insert(db.Text(text, db.Trans(um(x), um(y))))


def track_y(net: str) -> float:
    return TRACK_Y0 - TRACK_PITCH * TRACKS.index(net)


def place(out_gds: Path, devdir: Path, elem_gds: Path, d: Design | None = None) -> dict:
    d = d or design()
    ly = db.Layout()
    ly.dbu = 0.001
    ly.read(str(elem_gds))
    ecell = ly.cell("cpe_element")
    if ecell is None:
        raise RuntimeError(f"{elem_gds}: no cell cpe_element")
    # the element's pins become nets of the filter: drop its labels from this copy
    for lay in LABEL_LAYERS:
        li = ly.find_layer(*lay)
        if li is not None:
            for c in ly.each_cell():
                c.shapes(li).clear()
    for n in device_list(d):
        ly.read(str(Path(devdir) / f"{n}.gds"))
    top = ly.create_cell(TOP)
    dr = Draw(ly, top)
    top.insert(db.CellInstArray(ecell.cell_index(), db.Trans()))

    drops = []       # (net, x, y_from): met2 vertical from y_from down to the net's track
    drops4 = []      # (net, x, y_from): met4 vertical (element terminals)

    def inst(name, x):
        c = ly.cell(name)
        if c is None:
            raise RuntimeError(f"device cell {name} missing in {devdir}")
        bb = c.bbox()
        ox, oy = um(x) - bb.left, -bb.bottom
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(ox, oy)))
        return ox / 1000.0, oy / 1000.0, c

    def m1_pads(c):
        r = db.Region(c.begin_shapes_rec(ly.layer(*LAYERS["met1"]))).merged()
        return [p.bbox() for p in r.each()]

    def res(name, x, nets, ring_x):
        """Resistor device: series segments joined at alternate ends; nets = (start, end)."""
        ox, oy, c = inst(name, x)
        pads = m1_pads(c)
        xs = sorted({b.left for b in pads})
        bot = [min((b for b in pads if b.left == xx), key=lambda b: b.bottom) for xx in xs]
        tp = [max((b for b in pads if b.left == xx), key=lambda b: b.bottom) for xx in xs]
        n = len(xs)
        cx = lambda b: ox + (b.left + b.right) / 2000
        cy = lambda b: oy + (b.bottom + b.top) / 2000
        for j in range(n - 1):
            a, b = (tp[j], tp[j + 1]) if j % 2 == 0 else (bot[j], bot[j + 1])
            dr.box("met1", ox + a.left / 1000, cy(a) - 0.25, ox + b.right / 1000, cy(a) + 0.25)
        start = bot[0]
        end = tp[n - 1] if n % 2 == 1 else bot[n - 1]
        dr.stack(cx(start), cy(start), "met1", "met2")
        drops.append((nets[0], cx(start), cy(start)))
        if end is tp[n - 1] and n % 2 == 1:
            # top terminal: met2 jog right of the guard ring, then down
            jx = ox + c.bbox().right / 1000 + 2.0
            dr.stack(cx(end), cy(end), "met1", "met2")
            dr.box("met2", cx(end) - 0.225, cy(end) - 0.225, jx + 0.15, cy(end) + 0.225)
            drops.append((nets[1], jx, cy(end)))
        else:
            dr.stack(cx(end), cy(end), "met1", "met2")
            drops.append((nets[1], cx(end), cy(end)))
        # guard ring (p-tap, li) to GND from its bottom side
        rx = ox + ring_x
        dr.stack(rx, oy, "li", "met2")
        drops.append(("GND", rx, oy))
        return c

    def pfet(name, x, gate, left, right, ring_net, diode=False):
        ox, oy, c = inst(name, x)
        pads = m1_pads(c)
        gbar = min(pads, key=lambda b: b.bottom)
        strips = sorted((b for b in pads if b.height() > b.width()), key=lambda b: b.left)
        ls, rs = strips[0], strips[-1]
        h = c.bbox().height() / 1000
        gx, gy = ox + (gbar.left + gbar.right) / 2000, oy + (gbar.bottom + gbar.top) / 2000
        lx, rx = ox + (ls.left + ls.right) / 2000, ox + (rs.left + rs.right) / 2000
        ym = oy + h / 2
        if diode:
            # gate bar to the left strip (M3 is diode-connected)
            dr.box("met1", ox + ls.left / 1000, oy + gbar.bottom / 1000, ox + ls.left / 1000 + 0.6,
                   oy + ls.bottom / 1000 + 0.2)
        else:
            dr.sq("met1", gx, gy, 0.45)
            dr.stack(gx, gy, "met1", "met2")
            drops.append((gate, gx, gy))
        ly_ = ym - 1.0
        ry_ = ym + 1.0
        for sx, yy, net in ((lx, ly_, left), (rx, ry_, right)):
            dr.sq("met1", sx, yy, 0.45)
            dr.stack(sx, yy, "met1", "met2")
            drops.append((net, sx, yy))
        # n-tap guard ring (li) to the strip of its net, on met1, at mid-height
        ring = [p.bbox() for p in db.Region(c.begin_shapes_rec(ly.layer(*LAYERS["li"]))).merged().each()]
        rb = max(ring, key=lambda b: b.area())
        side_x = ox + (rb.left + 85) / 1000 if ring_net == left else ox + (rb.right - 85) / 1000
        sx = lx if ring_net == left else rx
        dr.sq("mcon", side_x, ym + 3.0, 0.17)
        dr.box("met1", min(side_x, sx) - 0.2, ym + 3.0 - 0.2, max(side_x, sx) + 0.2, ym + 3.0 + 0.2)
        if ring_net not in (left, right):
            raise ValueError(f"{name}: well net {ring_net} is neither strip's net")
        return c

    x = X_DEV
    res("dev_Ra", x, ("IN", "X"), 1.4)
    x += GAP
    pfet("dev_M1", x, "X", "Y", "GND", "Y")
    x += GAP
    res("dev_Rbias", x, ("GND", "VBP"), 1.4)
    x += GAP
    pfet("dev_M23", x, "VBP", "Y", "VDD", "VDD")
    x += GAP
    pfet("dev_M23", x, "VBP", "VBP", "VDD", "VDD", diode=True)
    x += GAP
    res("dev_Rb", x, ("Y", "OUT"), 2.2)
    x += GAP
    # Cb units: top plate (met4) to OUT, bottom plate's met4 strip to GND, both met4 verticals
    cb = ly.cell("dev_Cb")
    m4 = sorted((p.bbox() for p in db.Region(cb.begin_shapes_rec(ly.layer(*LAYERS["met4"]))).merged().each()),
                key=lambda b: b.width())
    strip, plate = m4[0], m4[-1]
    for i in range(CB_UNITS):
        ox, oy, _ = inst("dev_Cb", x)
        drops4.append(("OUT", ox + (plate.left + plate.right) / 2000, oy + plate.bottom / 1000 + 0.3))
        drops4.append(("GND", ox + (strip.left + strip.right) / 2000, oy + strip.bottom / 1000 + 0.3))
        x += cb.bbox().width() / 1000 + 3.0
    # element terminals (positions of the element's own labels, read before they were removed)
    for net, (ex, ey), frm in ELEMENT_TERMINALS:
        if frm == "met1" and net == "GND":
            dr.stack(ex, ey, "met1", "met2")
            drops.append((net, ex, ey))
        else:
            dr.stack(ex, ey, frm, "met4")
            drops4.append((net, ex, ey))

    # verticals and tracks
    span = {n: [] for n in TRACKS}
    for net, dx, y0 in drops:
        ty = track_y(net)
        dr.box("met2", dx - 0.15, ty, dx + 0.15, y0)
        dr.stack(dx, ty, "met2", "met3")
        span[net].append(dx)
    for net, dx, y0 in drops4:
        ty = track_y(net)
        dr.box("met4", dx - 0.3, ty, dx + 0.3, y0)
        dr.sq("via3", dx, ty, 0.2)
        dr.sq("met3", dx, ty, 0.6)
        dr.sq("met4", dx, ty, 0.6)
        span[net].append(dx)
    xmin = min(min(v) for v in span.values() if v) - 3.0
    for net in TRACKS:
        if not span[net]:
            raise RuntimeError(f"net {net} has no terminal")
        ty = track_y(net)
        dr.box("met3", min(span[net]) - 0.5, ty - TRACK_W / 2, max(span[net]) + 0.5, ty + TRACK_W / 2)
        if net in LONG_PINS:
            # pin stub to the left edge of the cell
            dr.box("met3", xmin, ty - TRACK_W / 2, min(span[net]), ty + TRACK_W / 2)
            dr.label(net, xmin + 0.5, ty)
        elif net == "IN":
            dr.box("met3", min(span[net]) - 3.0, ty - TRACK_W / 2, min(span[net]), ty + TRACK_W / 2)
            dr.label(net, min(span[net]) - 2.5, ty)
        elif net == "OUT":
            dr.label(net, max(span[net]), ty)
    bb = top.bbox()
    dr.box("bound", bb.left / 1000, bb.bottom / 1000, bb.right / 1000, bb.top / 1000)
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    keep = {top.cell_index()} | set(top.called_cells())
    for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() not in keep]:
        if ly.is_valid_cell_index(ci):
            ly.delete_cell(ci)
    ly.write(str(out_gds))
    bb = top.bbox()
    return {"gds": out_gds, "bbox_um": (bb.width() / 1000, bb.height() / 1000),
            "area_mm2": bb.width() * bb.height() / 1e12}


ELEMENT_TERMINALS: list = []     # filled by element_terminals() before place()


def element_terminals(elem_gds: Path) -> list:
    """(filter net, (x, y) um, layer) of the element's labels IN/RET/VB/DNW in its GDS."""
    ly = db.Layout()
    ly.read(str(elem_gds))
    c = ly.cell("cpe_element")
    found = {}
    for (lay, dt), frm in (((67, 5), "li"), ((68, 5), "met1")):
        li = ly.find_layer(lay, dt)
        if li is None:
            continue
        for s in c.shapes(li).each():
            if s.is_text():
                found[s.text.string] = ((s.text.x / 1000.0, s.text.y / 1000.0), frm)
    need = {"IN": "X", "RET": "GND", "VB": "VB", "DNW": "VDD"}
    missing = [p for p in need if p not in found]
    if missing:
        raise RuntimeError(f"{elem_gds}: element labels not found: {missing}")
    return [(need[p], found[p][0], found[p][1]) for p in need]


def build(out_gds: Path, d: Design | None = None) -> Path:
    """Element (its own builder, through the registry), devices (gencell), placement into out_gds."""
    out_gds = Path(out_gds)
    work = out_gds.parent
    elem_gds = blocks.get("element").flow.build_into(work / "element" / "cpe_element.gds")
    ELEMENT_TERMINALS[:] = element_terminals(elem_gds)
    devdir = gencell.generate(device_list(d), work / "devices")
    info = place(out_gds, devdir, elem_gds, d)
    (work / "layout_info.txt").write_text("\n".join(f"{k}: {v}" for k, v in info.items()) + "\n")
    return info["gds"]
