"""Layout of the level shifter ls_1v8_3v3 (the cell at the clock cell's border to the 3.3 V domain).

  1. the 16 devices from the kit's generators (cpelab.signoff.gencell: nfet/pfet_g5v0d10v5 for the
     3.3 V side, nfet_01v8 / pfet_01v8_hvt for the 1.8 V input inverter), each with its own tap ring
     (p-tap for an NMOS, n-tap in its own n-well for a PMOS: the 3.3 V PMOS wells on AVDD, the
     1.8 V PMOS well on DVDD, apart);
  2. klayout.db places them in one row (2.5 um apart), and wires: every source/drain strip and each
     ring's top bar through a via1 pad and a met2 column up to one met1 track per net above the row;
     each gate from its bottom contact through a met2 column down to one met1 track per gate net
     below the row;
  3. an outer p-tap guard ring (met1 on all sides) on AVSS, joined to the AVSS track; pins as met1
     pin shapes (68/16) with labels (68/5) on the tracks.

The low-side NMOS MI1 has its body on the p-substrate, i.e. AVSS (the schematic says so): its
source is DVSS.  A p-tap on DVSS would short DVSS to AVSS through the substrate.

    python -m cpelab.signoff clocks signoff          # Magic + KLayout DRC, LVS, structure
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from cpelab.signoff import Cell, Flow, gencell
from cpelab.signoff import faults as _faults
from cpelab.signoff.layers import SKY130
from cpelab.spice import BUILD

from . import netlist as _netlist

TOP = "ls_1v8_3v3"
PINS = ("IN", "OUT", "OUTB", "DVDD", "DVSS", "AVDD", "AVSS")
OUT = BUILD / "clocks/layout"
KIT_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
               "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
N5, P5 = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
N18, P18 = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"

# name, generator, W, L, left strip, gate, right strip, ring (body) -- as ls_1v8_3v3.sch
DEVICES = (
    ("MI1", N18, 0.65, 0.15, "DVSS", "IN", "INB", "AVSS"),
    ("MI2", P18, 1.0, 0.15, "DVDD", "IN", "INB", "DVDD"),
    ("MN1", N5, 4, 0.5, "AVSS", "IN", "A", "AVSS"),
    ("MN2", N5, 4, 0.5, "AVSS", "INB", "B", "AVSS"),
    ("MP1", P5, 1, 0.5, "AVDD", "B", "A", "AVDD"),
    ("MP2", P5, 1, 0.5, "AVDD", "A", "B", "AVDD"),
    ("MCA", P5, 2, 2, "AVDD", "A", "AVDD", "AVDD"),
    ("MCB", N5, 2, 2, "AVSS", "B", "AVSS", "AVSS"),
    ("MB1N", N5, 1, 0.5, "AVSS", "B", "C", "AVSS"),
    ("MB1P", P5, 2, 0.5, "AVDD", "B", "C", "AVDD"),
    ("MB2N", N5, 6, 0.5, "AVSS", "C", "OUT", "AVSS"),
    ("MB2P", P5, 12, 0.5, "AVDD", "C", "OUT", "AVDD"),
    ("MB3N", N5, 1, 0.5, "AVSS", "A", "D", "AVSS"),
    ("MB3P", P5, 2, 0.5, "AVDD", "A", "D", "AVDD"),
    ("MB4N", N5, 6, 0.5, "AVSS", "D", "OUTB", "AVSS"),
    ("MB4P", P5, 12, 0.5, "AVDD", "D", "OUTB", "AVDD"),
)
TOP_NETS = ("DVSS", "DVDD", "INB", "A", "B", "C", "D", "OUT", "OUTB", "AVDD", "AVSS")
BOT_NETS = ("IN", "INB", "A", "B", "C", "D")
GAP = 2500           # nm between device cells (HV n-well to n-well, hvi to LV diffusion)
PITCH, TW = 1000, 400   # met1 track pitch and width
COL = 260            # met2 column / via pad width (via1 0.15 + 2 x 0.055)
PAD_H = 360          # via pad height (via1 0.15 + 2 x 0.085; 0.36 for the met1 minimum area 0.083 um2)


def um(x: float) -> int:
    return int(round(x * 1000 / 5.0)) * 5


def device_list() -> dict:
    # the 1.8 V devices without the unused top gate contact (its met1 is below the minimum area)
    return {f"dev_{n}": (gen, {"w": f"{w:g}", "l": f"{l:g}", "nf": 1, "guard": 1, "viagt": 100,
                               **({"topc": 0} if gen in (N18, P18) else {})})
            for n, gen, w, l, *_ in DEVICES}


def _met1_features(ly: db.Layout, cell: db.Cell) -> dict:
    """bottom gate contact, left/right strips and the ring's top bar from a generated device."""
    m1 = db.Region(cell.begin_shapes_rec(ly.layer(*SKY130["met1"]))).merged()
    boxes = [p.bbox() for p in m1.each()]
    ring = max(boxes, key=lambda b: b.width())
    rest = [b for b in boxes if b != ring]
    strips = sorted([b for b in rest if b.height() > b.width() or b.height() > 300], key=lambda b: b.left)
    gates = sorted([b for b in rest if b not in strips], key=lambda b: b.bottom)
    if len(strips) != 2 or len(gates) not in (1, 2):
        raise RuntimeError(f"{cell.name}: unexpected met1 of the generated device: {boxes}")
    return {"ring": ring, "left": strips[0], "right": strips[1], "gate": gates[0]}


class _Draw:
    def __init__(self, ly, top):
        self.ly, self.top = ly, top

    def box(self, name, b: db.Box):
        self.top.shapes(self.ly.layer(*SKY130[name])).insert(b)

    def via(self, cx: int, cy: int):
        """via1 with 0.26 x 0.32 met1 and met2 pads."""
        pad = db.Box(cx - COL // 2, cy - PAD_H // 2, cx + COL // 2, cy + PAD_H // 2)
        self.box("met1", pad)
        self.box("met2", pad)
        self.box("via1", db.Box(cx - 75, cy - 75, cx + 75, cy + 75))

    def column(self, cx: int, y0: int, y1: int):
        self.box("met2", db.Box(cx - COL // 2, min(y0, y1), cx + COL // 2, max(y0, y1)))

    def contacts(self, layer, b: db.Box, size, pitch, encl):
        x = b.left + encl
        while x + size + encl <= b.right:
            y = b.bottom + encl
            while y + size + encl <= b.top:
                self.box(layer, db.Box(x, y, x + size, y + size))
                y += pitch
            x += pitch

    def tap_ring(self, inner: db.Box, width: int, implant: str = "psdm"):
        """Tap ring (tap, psdm or nsdm, li, licons, met1, mcons) around `inner`; returns its outer box."""
        o = inner.enlarged(width, width)
        sides = [db.Box(o.left, o.bottom, o.right, inner.bottom), db.Box(o.left, inner.top, o.right, o.top),
                 db.Box(o.left, inner.bottom, inner.left, inner.top),
                 db.Box(inner.right, inner.bottom, o.right, inner.top)]
        for i, b in enumerate(sides):
            for k in ("tap", "li", "met1"):
                self.box(k, b)
            self.box(implant, b.enlarged(125, 125))
            # contacts of the side bars kept 0.3 um from the corners (mcon spacing 0.19 um to the
            # top/bottom bars' contacts)
            cb = b if i < 2 else db.Box(b.left, b.bottom + 300, b.right, b.top - 300)
            self.contacts("licon", cb, 170, 340, 120)
            self.contacts("mcon", cb, 170, 360, 80)
        return o


def place(out_gds: Path, devdir: Path) -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    d = _Draw(ly, top)
    x = 0
    placed = []
    for name, gen, w, l, left, gate, right, ring in DEVICES:
        src = db.Layout()
        src.read(str(devdir / f"dev_{name}.gds"))
        sc = src.top_cell()
        c = ly.create_cell(f"dev_{name}")
        c.copy_tree(sc)
        bb = c.bbox()
        t = db.Trans(x - bb.left, -bb.bottom)
        top.insert(db.CellInstArray(c.cell_index(), t))
        f = {k: v.transformed(t) for k, v in _met1_features(ly, c).items()}
        placed.append((name, f, {"left": left, "gate": gate, "right": right, "ring": ring}, bb.transformed(t)))
        x += bb.width() + GAP
    ytop = max(p[3].top for p in placed) + 1500
    ybot = -1500
    ty = {n: ytop + i * PITCH for i, n in enumerate(TOP_NETS)}
    by = {n: ybot - i * PITCH for i, n in enumerate(BOT_NETS)}
    shared = [n for n in BOT_NETS if n in ty]        # nets on both sides: joined left of the row
    # 3.5 um of track right of the last device: room for the clock cell's supply via stacks
    x0, x1 = -1500 - 700 * (len(shared) + 1) - 1000, x - GAP + 3500
    for n, y in list(ty.items()) + list(by.items()):
        d.box("met1", db.Box(x0, y - TW // 2, x1, y + TW // 2))
    for name, f, nets, bb in placed:
        for side in ("left", "right"):
            s = f[side]
            cx, cy = s.center().x, s.top - PAD_H // 2
            d.via(cx, cy)
            d.column(cx, cy - PAD_H // 2, ty[nets[side]] + 160)
            d.via(cx, ty[nets[side]])
        r = f["ring"]
        cx, cy = r.right - COL // 2, r.center().y
        d.via(cx, cy)
        d.column(cx, cy - PAD_H // 2, ty[nets["ring"]] + 160)
        d.via(cx, ty[nets["ring"]])
        g = f["gate"]
        cx, cy = g.center().x, g.top - PAD_H // 2
        d.via(cx, cy)
        d.column(cx, cy + PAD_H // 2, by[nets["gate"]] - 160)
        d.via(cx, by[nets["gate"]])
    for k, n in enumerate(shared):
        cx = -1500 - 700 * (k + 1)
        d.via(cx, ty[n])
        d.via(cx, by[n])
        d.column(cx, by[n], ty[n])
    # outer p-tap guard ring on AVSS; the AVSS track runs onto its left and right sides
    inner = db.Box(x0 - 1000, by[BOT_NETS[-1]] - 1500, x1 + 1000, ty[TOP_NETS[-1]] + 1500)
    outer = d.tap_ring(inner, 800)
    ya = ty["AVSS"]
    d.box("met1", db.Box(outer.left, ya - TW // 2, outer.right, ya + TW // 2))
    # pins: met1 pin shape + label on each pin's track, at its left end
    for p in PINS:
        y = ty.get(p, by.get(p))
        if p == "IN":
            y = by["IN"]
        pin = db.Box(x0, y - TW // 2, x0 + 800, y + TW // 2)
        d.box("m1_pin", pin)
        top.shapes(ly.layer(*SKY130["m1_lbl"])).insert(db.Text(p, db.Trans(pin.center().x, pin.center().y)))
    d.box("bound", outer)
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out_gds))
    return out_gds


def build(out_gds: Path) -> Path:
    out_gds = Path(out_gds)
    devdir = gencell.generate(device_list(), out_gds.parent / "devices")
    return place(out_gds, devdir)


def lvs_netlist(cell: str = TOP) -> Path:
    return _netlist.netlist(cell, out_dir=BUILD / "clocks/netlist_lvs", lvs=True)


STRUCTURE = (
    ("ring", {"ring": ("tap", "psdm"), "content": ("poly", "diff", "nwell", "met1", "met2"),
              "label": "closed p-tap guard ring"}),
)
CELL = Cell(top=TOP, pins=PINS, out=OUT, build=build, schematic=lambda source="repo": lvs_netlist(TOP),
            devices=KIT_DEVICES, structure=STRUCTURE, lvs_exact=True,
            faults=_faults.for_cell(TOP, ("guard_cut",)))
FLOW = Flow(CELL)


# ---------------------------------------------------------------- planted faults
def _load(src: Path):
    ly = db.Layout()
    ly.read(str(src))
    return ly, ly.cell(TOP)


def fault_spacing(src: Path, dst: Path) -> Path:
    """The AVDD track moved down to 0.10 um from the OUTB track below it (met1 spacing 0.14 um)."""
    ly, top = _load(src)
    m1 = ly.layer(*SKY130["met1"])
    tracks = sorted([s for s in top.shapes(m1).each() if s.bbox().height() == TW and s.bbox().width() > 20000],
                    key=lambda s: s.bbox().bottom)
    ys = sorted({s.bbox().center().y for s in tracks})
    # top tracks from the bottom up are TOP_NETS; AVDD is the second highest
    avdd = [s for s in tracks if s.bbox().center().y == ys[-2]]
    if not avdd:
        raise RuntimeError("fault_spacing: AVDD track not found")
    for s in avdd:
        s.transform(db.Trans(0, -(PITCH - TW - 100)))
    return _faults._write(ly, dst)


def fault_open(src: Path, dst: Path, device: str = "MB2N") -> Path:
    """The met2 column from `device`'s right strip (MB2N: its drain on OUT) up to its track deleted."""
    ly, top = _load(src)
    inst = next(i for i in top.each_inst() if i.cell.name == f"dev_{device}")
    bb = inst.bbox()
    m2 = ly.layer(*SKY130["met2"])
    cols = [s for s in top.shapes(m2).each() if s.bbox().width() == COL and s.bbox().top > bb.top + 1000
            and bb.center().x < s.bbox().center().x < bb.right]
    cols = sorted(cols, key=lambda s: s.bbox().center().x)
    if not cols:
        raise RuntimeError(f"fault_open: no column of {device}")
    top.shapes(m2).erase(cols[0])
    return _faults._write(ly, dst)


def fault_guard_cut(src: Path, dst: Path) -> Path:
    return _faults.cut_guard_ring(src, dst, TOP)


FAULTS = {"spacing": fault_spacing, "open": fault_open, "guard_cut": fault_guard_cut}
CELL.faults.clear()
CELL.faults.update(FAULTS)
