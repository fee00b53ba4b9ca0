"""Layout script of `frac_lpf` (phase C: the Sallen-Key-type section of blocks.filter.design.sk_design):
the element's own layout (built by the element block's layout builder, through the registry) as a
subcell, R1, R2, the follower M1, the bias mirror M2/M3 + Rbias and the C1 array from Magic's sky130
generators (cpelab.signoff.gencell), placed and wired with klayout.db.  `build(out_gds)` is what the
sign-off flow calls (blocks/filter/block.py).

Floor plan (um, the element's lower left corner near the origin):

    devices row:  R1 (2 segments, one guard ring)  R2  M1  Rbias  M2  M3         +---------------+
    -------------------------------------------------------------------  tracks | C1 array       |
    IN  VBP  OUT  A  GND  VDD  VB  X   (met3, one per net, IN on top)           | (units of      |
    +--------------------------------------------------+  A met4 down --------->| cap_mim_m3_1,  |
    | cpe_element (its pins IN, VB on its top edge,    |                        |  top plates on |
    |  DNW on its left edge, RET on its bottom edge)   |  OUT met4 up --------->|  A, bottom on |
    +--------------------------------------------------+                        |  OUT)          |

Every device terminal goes up to met2 and down a met2 vertical to its net's met3 track (via2 there);
the element's pins (met2, met1) are extended out of its edge to the tracks (X, VB up; DNW left and
up; RET down, left and up).  C1: unit cells in columns; per column the top-plate met4 (A) runs up to
a met4 bar above the array (a 2 um strap per unit,
C1_STRAP_W: layout/README.md "MIM top-plate straps") and the bottom-plate met4 strip (OUT) down to a bar below it; each bar
reaches its track by a met4 vertical between the element and the array.  The five pins IN, OUT, VB,
VDD, GND are met3 pin shapes (70/16) with labels at the left edge of the cell, on their tracks.

Stop band and coupling (README.md "Layout"): the fitted decade lies at -15..-50 dB and the sensitive
node X sees |Z| ~ 130 kOhm at 100 kHz; 1 fF from IN to X is then ~ -82 dB: the track order is set for
short wires, not for isolation (the cascade of phase B needed -100 dB at 4 MHz).
"""
from __future__ import annotations

import math
from pathlib import Path

import klayout.db as db

from cpelab import blocks
from cpelab.signoff import gencell
from cpelab.spice import BUILD

from .design import C1_UNIT_SIDE, SKDesign, segments, sk_design
from .mim_coupling import strap_unit
from .schematic import SK_M1, SK_M2, SK_M3, SK_RBIAS

OUT = BUILD / "filter" / "layout"
TOP = "frac_lpf"
PINS = ("IN", "OUT", "VB", "VDD", "GND")
LAYERS = dict(nwell=(64, 20), li=(67, 20), mcon=(67, 44), met1=(68, 20), via1=(68, 44), met2=(69, 20),
              via2=(69, 44), met3=(70, 20), m3_lbl=(70, 5), m3_pin=(70, 16), via3=(70, 44), met4=(71, 20),
              bound=(235, 4))
LABEL_LAYERS = ((67, 5), (67, 16), (68, 5), (68, 16), (69, 5), (69, 16), (70, 5), (70, 16), (71, 5), (71, 16))
# top (next to the devices) to bottom (next to the element)
ELEMENT_PINS = ("IN", "RET", "VB", "DNW")
TRACKS = ("IN", "VBP", "OUT", "A", "GND", "VDD", "VB", "X")
TRACK_PITCH = 3.0
TRACK_W = 0.8
TRACK_GAP = 4.0             # um from the element's top edge to the lowest track, and from the top track to the devices
X_DEV = 0.0                 # um, first device
GAP = 14.0                  # um between device origins (room for the met2 jogs)
PIN_LEN = 1.0               # um of pin shape at the cell edge
C1_PITCH = (31.78, 30.32)   # um, the kit generator's own array pitch for this unit (nx, ny > 1)
C1_GAP = 9.0                # um from the element's right edge to the first C1 column
BAR_GAP = 1.5               # um between a column's strip end and the bar of the other plate
BAR_W = 2.0
C1_STRAP_W = 2.0            # um, met4 strap on each C1 unit's top plate (2 via3 columns and their enclosure)
# faults (tests): draw R2 this much longer than the design (blocks/filter/faults.py "r2_long")
R_FAULT = 1.29


def um(x: float) -> int:
    return int(round(x * 1000 / 5.0)) * 5


def device_list(d: SKDesign | None = None, r2_factor: float = 1.0) -> dict:
    d = d or sk_design()
    n1, l1 = segments(d.r1)
    n2, l2 = segments(d.r2)
    nb, lb = segments(SK_RBIAS)
    if r2_factor != 1.0:
        l2 = round(l2 * r2_factor, 2)
    res = lambda l, n: ("sky130_fd_pr__res_xhigh_po_0p35", {"w": "0.35", "l": f"{l:.2f}", "nx": n, "guard": 1})
    pf = lambda m: ("sky130_fd_pr__pfet_g5v0d10v5", {"w": f"{m['w']:.2f}", "l": f"{m['l']:.2f}", "nf": 1, "guard": 1})
    return {"flt_R1": res(l1, n1), "flt_R2": res(l2, n2), "flt_Rbias": res(lb, nb),
            "flt_M1": pf(SK_M1), "flt_M2": pf(SK_M2), "flt_M3": pf(SK_M3),
            "flt_C1u": ("sky130_fd_pr__cap_mim_m3_1", {"w": f"{C1_UNIT_SIDE:.2f}", "l": f"{C1_UNIT_SIDE:.2f}"})}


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

    def pin(self, text, x0, y0, x1, y1):
        """A met3 pin: pin-purpose shape over drawn met3 and its label (70/5, and on 70/16)."""
        self.box("met3", x0, y0, x1, y1)
        self.box("m3_pin", x0, y0, x1, y1)
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        for k in ("m3_lbl", "m3_pin"):
            self.top.shapes(self.l[k]).insert(db.Text(text, db.Trans(um(cx), um(cy))))


def element_terminals(elem_gds: Path) -> dict:
    """{pin: (x, y, layer, side)} of the element's pins IN/RET/VB/DNW: label position in its GDS, the
    metal it lies on, and the edge of the element's boundary its pin shape touches."""
    ly = db.Layout()
    ly.read(str(elem_gds))
    c = ly.cell("cpe_element")
    if c is None:
        raise RuntimeError(f"{elem_gds}: no cell cpe_element")
    bb = c.dbbox()
    found = {}
    for (lay, dt), metal in (((67, 5), "li"), ((68, 5), "met1"), ((69, 5), "met2"), ((70, 5), "met3")):
        li = ly.find_layer(lay, dt)
        if li is None:
            continue
        for s in c.shapes(li).each():
            if s.is_text() and s.text.string in ("IN", "RET", "VB", "DNW"):
                x, y = s.text.x * ly.dbu, s.text.y * ly.dbu
                d = {"left": x - bb.left, "right": bb.right - x, "bottom": y - bb.bottom, "top": bb.top - y}
                found[s.text.string] = (x, y, metal, min(d, key=d.get))
    missing = [p for p in ("IN", "RET", "VB", "DNW") if p not in found]
    if missing:
        raise RuntimeError(f"{elem_gds}: element labels not found: {missing}")
    return found


def _unique_names(gds: Path, name: str) -> Path:
    """Copy of a device GDS whose subcells are prefixed with the device name: Magic names generated
    cells by a hash, and two runs (the element's and the filter's) can give different devices the
    same name; reading both into one layout would merge their shapes."""
    ly = db.Layout()
    ly.read(str(gds))
    for c in ly.each_cell():
        if c.name != name:
            c.name = f"{name}__{c.name}"
    out = gds.with_name(f"{gds.stem}_u.gds")
    ly.write(str(out))
    return out


def place(out_gds: Path, devdir: Path, elem_gds: Path, d: SKDesign | None = None) -> dict:
    d = d or sk_design()
    term = element_terminals(elem_gds)
    ly = db.Layout()
    ly.dbu = 0.001
    ly.read(str(elem_gds))
    ecell = ly.cell("cpe_element")
    ebb = ecell.dbbox()
    # the element's pins become nets of the filter: drop their labels from this copy; its internal
    # labels (PW, the isolated p-well) stay, so that extraction names the net: "cpe_element_0.PW" after
    # Magic's flattening (the instance's name), which R+C skips as the element's own flow skips PW
    # (block.CELL.rc_skip_nets): meshed, its ~97k resistors made an R+C AC run take 6-10 min instead of 35-67 s (loaded machine)
    for lay in LABEL_LAYERS:
        li = ly.find_layer(*lay)
        if li is not None:
            for c in ly.each_cell():
                for sh in [sh for sh in c.shapes(li).each() if sh.is_text() and sh.text.string in ELEMENT_PINS]:
                    c.shapes(li).erase(sh)
    for n in device_list(d):
        ly.read(str(_unique_names(Path(devdir) / f"{n}.gds", n)))
    top = ly.create_cell(TOP)
    dr = Draw(ly, top)
    top.insert(db.CellInstArray(ecell.cell_index(), db.Trans()))

    y_track_lo = ebb.top + TRACK_GAP
    ty = {net: y_track_lo + TRACK_PITCH * (len(TRACKS) - 1 - i) for i, net in enumerate(TRACKS)}
    y_dev = ty[TRACKS[0]] + TRACK_GAP

    drops = []       # (net, x, y_from): met2 vertical from y_from down to the net's track
    drops4 = []      # (net, x, y_from): met4 vertical from y_from to the net's track

    def inst(name, x, y=None):
        c = ly.cell(name)
        if c is None:
            raise RuntimeError(f"device cell {name} missing in {devdir}")
        bb = c.bbox()
        ox, oy = um(x) - bb.left, um(y_dev if y is None else y) - bb.bottom
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(ox, oy)))
        return ox / 1000.0, oy / 1000.0, c

    def m1_pads(c):
        r = db.Region(c.begin_shapes_rec(ly.layer(*LAYERS["met1"]))).merged()
        return [p.bbox() for p in r.each()]

    def res(name, x, nets):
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
        right = ox + c.bbox().right / 1000
        if n % 2 == 1:
            # top terminal: met2 jog right of the guard ring, then down
            jx = right + 2.0
            dr.stack(cx(end), cy(end), "met1", "met2")
            dr.box("met2", cx(end) - 0.225, cy(end) - 0.225, jx + 0.15, cy(end) + 0.225)
            drops.append((nets[1], jx, cy(end)))
            ring_x = cx(start) + 0.66          # between the terminal drop and the jog
        else:
            dr.stack(cx(end), cy(end), "met1", "met2")
            drops.append((nets[1], cx(end), cy(end)))
            ring_x = right - 0.3               # right of the last terminal's drop
        # guard ring (p-tap, li) to GND from its bottom side
        li_ring = max((p.bbox() for p in db.Region(c.begin_shapes_rec(ly.layer(*LAYERS["li"]))).merged().each()),
                      key=lambda b: b.area())
        ry = oy + (li_ring.bottom + 85) / 1000
        dr.stack(ring_x, ry, "li", "met2")
        drops.append(("GND", ring_x, ry))
        return c

    def pfet(name, x, gate, left, right, ring_net, diode=False):
        """pfet with one finger: strips to met2, jogged out of the device (left strip to the left,
        right strip to the right), then down; gate from its lower gate bar straight down."""
        ox, oy, c = inst(name, x)
        pads = m1_pads(c)
        gbar = min(pads, key=lambda b: b.bottom)
        strips = sorted((b for b in pads if b.height() > b.width()), key=lambda b: b.left)
        ls, rs = strips[0], strips[-1]
        bb = c.bbox()
        h = bb.height() / 1000
        # gate contact: a 0.45 um pad whose top is level with the bar's (with L = 0.5 a pad centred on the
        # bar comes within 0.14 um of the source/drain strips, met1.2)
        gx, gy = ox + (gbar.left + gbar.right) / 2000, oy + gbar.top / 1000 - 0.225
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
        for sx, yy, net, jx in ((lx, ym - 1.0, left, ox + bb.left / 1000 - 1.5),
                                (rx, ym + 1.0, right, ox + bb.right / 1000 + 1.5)):
            dr.sq("met1", sx, yy, 0.45)
            dr.stack(sx, yy, "met1", "met2")
            dr.box("met2", min(sx, jx) - 0.225, yy - 0.225, max(sx, jx) + 0.225, yy + 0.225)
            drops.append((net, jx, yy))
        # n-tap guard ring (li) to the strip of its net, on met1, at mid-height
        ring = [p.bbox() for p in db.Region(c.begin_shapes_rec(ly.layer(*LAYERS["li"]))).merged().each()]
        rb = max(ring, key=lambda b: b.area())
        if ring_net not in (left, right):
            raise ValueError(f"{name}: well net {ring_net} is neither strip's net")
        side_x = ox + (rb.left + 85) / 1000 if ring_net == left else ox + (rb.right - 85) / 1000
        sx = lx if ring_net == left else rx
        dr.sq("mcon", side_x, ym + 3.0, 0.17)
        dr.box("met1", min(side_x, sx) - 0.2, ym + 3.0 - 0.2, max(side_x, sx) + 0.2, ym + 3.0 + 0.2)
        return c

    x = X_DEV
    res("flt_R1", x, ("IN", "A"))
    x += GAP
    res("flt_R2", x, ("A", "X"))
    x += GAP
    pfet("flt_M1", x, "X", "OUT", "GND", "OUT")
    x += GAP
    res("flt_Rbias", x, ("VBP", "GND"))
    x += GAP
    pfet("flt_M2", x, "VBP", "OUT", "VDD", "VDD")
    x += GAP
    pfet("flt_M3", x, "VBP", "VBP", "VDD", "VDD", diode=True)

    # C1: unit cells in columns of the generator's pitch, bottom row level with the element's bottom
    n_units = d.c1_units
    ncol = math.ceil(math.sqrt(n_units))
    nrow = math.ceil(n_units / ncol)
    # top plates reached by a narrow met4 strap per unit, not the generator's full met4 plate: met4 over
    # the array couples to the met3 bottom plates (Magic counts ~0.09 fF/um^2 over the whole capm area,
    # README "MIM top-plate straps"); the strap cuts that 8x (blocks/filter/mim_coupling.py)
    cu = strap_unit(ly, ly.cell("flt_C1u"), "flt_C1u_strap", C1_STRAP_W)
    m4 = sorted((p.bbox() for p in db.Region(cu.begin_shapes_rec(ly.layer(*LAYERS["met4"]))).merged().each()),
                key=lambda b: b.width())
    strip, plate = m4[0].to_dtype(ly.dbu), m4[-1].to_dtype(ly.dbu)
    cub = cu.dbbox()
    xa, ya = ebb.right + C1_GAP, ebb.bottom
    col_rows = [sum(1 for k in range(n_units) if k % ncol == i) for i in range(ncol)]
    ytop = ya + (nrow - 1) * C1_PITCH[1] + cub.height()
    bar_a = (ytop + BAR_GAP, ytop + BAR_GAP + BAR_W)               # top plates (A)
    bar_o = (ya - BAR_GAP - BAR_W, ya - BAR_GAP)                   # bottom plates (OUT)
    for i in range(ncol):
        x0 = xa + i * C1_PITCH[0]
        for j in range(col_rows[i]):
            c = inst("flt_C1u_strap", x0, ya + j * C1_PITCH[1])
        ox = c[0]
        oy0 = ya - cub.bottom
        dr.box("met4", ox + plate.left, oy0 + plate.bottom, ox + plate.right, bar_a[1])
        col_top = oy0 + (col_rows[i] - 1) * C1_PITCH[1] + strip.top
        dr.box("met4", ox + strip.left, bar_o[0], ox + strip.right, col_top)
    x_last = xa + (ncol - 1) * C1_PITCH[0]
    x_a, x_o = xa - 3.0, xa - 6.0          # the two met4 verticals between the element and the array
    dr.box("met4", x_a - 0.5, bar_a[0], x_last + cub.width(), bar_a[1])
    dr.box("met4", x_o - 0.5, bar_o[0], x_last + cub.width(), bar_o[1])
    drops4.append(("A", x_a, bar_a[1]))
    drops4.append(("OUT", x_o, bar_o[0]))

    # element pins
    for pin, net in (("IN", "X"), ("VB", "VB")):
        ex, ey, metal, side = term[pin]
        if side != "top" or metal != "met2":
            raise RuntimeError(f"{elem_gds}: element pin {pin} is on {metal} at its {side} edge; the filter's "
                               "layout reaches IN and VB on met2 from above")
        drops.append((net, ex, ey))
        dr.box("met2", ex - 0.15, ey, ex + 0.15, ebb.top)
    x_vdd, x_gnd = ebb.left - 4.5, ebb.left - 7.0
    ex, ey, metal, side = term["DNW"]
    if side != "left" or metal != "met2":
        raise RuntimeError(f"{elem_gds}: element pin DNW is on {metal} at its {side} edge; expected met2, left")
    dr.box("met2", x_vdd - 0.25, ey - 0.25, ebb.left + 0.5, ey + 0.25)
    drops.append(("VDD", x_vdd, ey))
    ex, ey, metal, side = term["RET"]
    if side != "bottom" or metal not in ("met1", "met2"):
        raise RuntimeError(f"{elem_gds}: element pin RET is on {metal} at its {side} edge; expected met1/2, bottom")
    yr = ebb.bottom - 3.5
    dr.box(metal, ex - 0.5, yr - 0.25, ex + 0.5, ebb.bottom + 0.5)
    dr.box(metal, x_gnd - 0.25, yr - 0.25, ex + 0.5, yr + 0.25)
    if metal == "met1":
        dr.stack(x_gnd, yr, "met1", "met2")
    drops.append(("GND", x_gnd, yr))

    # verticals and tracks
    span = {n: [] for n in TRACKS}
    for net, dx, y0 in drops:
        dr.box("met2", dx - 0.15, ty[net], dx + 0.15, y0)
        dr.stack(dx, ty[net], "met2", "met3")
        span[net].append(dx)
    for net, dx, y0 in drops4:
        dr.box("met4", dx - 0.5, ty[net], dx + 0.5, y0)
        dr.sq("via3", dx, ty[net], 0.2)
        dr.sq("met3", dx, ty[net], 0.6)
        dr.sq("met4", dx, ty[net], 1.0)
        span[net].append(dx)
    xmin = min(min(v) for v in span.values() if v) - 3.0
    for net in TRACKS:
        if not span[net]:
            raise RuntimeError(f"net {net} has no terminal")
        y = ty[net]
        x0 = xmin if net in PINS else min(span[net]) - 0.5
        dr.box("met3", x0, y - TRACK_W / 2, max(span[net]) + 0.5, y + TRACK_W / 2)
        if net in PINS:
            dr.pin(net, xmin, y - TRACK_W / 2, xmin + PIN_LEN, y + TRACK_W / 2)
    bb = top.dbbox()
    if bb.left < xmin - 1e-6:
        raise RuntimeError(f"layout extends left of the pins ({bb.left:.2f} < {xmin:.2f} um)")
    dr.box("bound", bb.left, bb.bottom, bb.right, bb.top)
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    keep = {top.cell_index()} | set(top.called_cells())
    for ci in [c.cell_index() for c in ly.each_cell() if c.cell_index() not in keep]:
        if ly.is_valid_cell_index(ci):
            ly.delete_cell(ci)
    ly.write(str(out_gds))
    return {"gds": out_gds, "bbox_um": (round(bb.width(), 2), round(bb.height(), 2)),
            "area_mm2": round(bb.width() * bb.height() / 1e6, 4), "c1_units": n_units,
            "c1_array": f"{ncol} columns x {nrow} rows", "tracks_y": {k: round(v, 2) for k, v in ty.items()}}


def build(out_gds: Path, d: SKDesign | None = None, r2_factor: float = 1.0) -> Path:
    """Element (its own builder, through the registry), devices (gencell), placement into out_gds.
    r2_factor != 1: R2 drawn that much longer (a planted fault, blocks/filter/faults.py)."""
    out_gds = Path(out_gds)
    work = out_gds.parent
    elem_gds = blocks.get("element").flow.build_into(work / "element" / "cpe_element.gds")
    devdir = gencell.generate(device_list(d, r2_factor), work / "devices")
    info = place(out_gds, devdir, elem_gds, d)
    (work / "layout_info.txt").write_text("\n".join(f"{k}: {v}" for k, v in info.items()) + "\n")
    return info["gds"]
