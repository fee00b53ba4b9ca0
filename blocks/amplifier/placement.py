"""Layout script of `chopper_ia`: devices from Magic's sky130 generators, placed and wired with
klayout.db.  `build(out_gds)` is what the sign-off flow calls (blocks/amplifier/block.py CELL).

Everything follows from `design.devices(sizes)` (the schematic's own device list), so a size or
device change in design.py flows into the layout:

  1. `units(sizes)`: each schematic device -> one or more generated cells.  FETs get nf fingers of
     at most ~25 um (W x mult kept exactly); the input-pair devices M1/M2 are split in two halves
     each for a common-centroid ABBA row; resistors one unit cell (nx 1) per schematic segment;
     MIM capacitors one cell each.  Dummies (`DUMMY`) are extra cells tied to AVDD/AVSS.
  2. `ROWS`: the placement plan, rows bottom to top, each a symmetric sequence (op-amp A on the
     left, B mirrored on the right):
       caps | nfets (sinks) | nfets (cascodes, 2nd stage, bias) | pfets | input pairs (ABBA + dummies)
       | choppers (CH1/CH2/CH3 per op-amp, each chopper mirror-symmetric) | gain resistors
       (R2P / Rg / R2N interdigitated, dummies at both ends, RZ at the row ends)
  3. Wiring, one scheme for every cell: every terminal (each S/D strip, each finger's gate strip,
     the bulk ring, each resistor end, each capacitor plate) drops a met2 stub (met4 for the MIM
     plates) straight down into the routing channel under its row; each net has a met3 track in
     that channel (left-edge packing), via2/via3 where its stubs meet it.  Nets found in more than
     one channel, and the pins, have a met2 spine column left of the rows that joins their tracks.
     Pins: the spine columns of the 15 pins run up out of the guard ring to the cell's top edge,
     where they end in met2 pin shapes (69/16) with labels (69/5).
  4. One p-tap guard ring (AVSS, li + met1) around everything, and an n-well ring (n-tap on
     nwell, AVDD) around the p-tap ring; one hvi region over all.

GDS goes to build/ only.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from cpelab.signoff import gencell
from cpelab.signoff.layers import SKY130
from cpelab.spice import BUILD

from . import design

OUT = BUILD / "amplifier" / "layout"
TOP = design.CELL
PINS = design.PINS

LAY = dict(SKY130, m2_pin=(69, 16), via2=(69, 44), met3=(70, 20), via3=(70, 44), met4=(71, 20),
           m3_lbl=(70, 5))
GEN = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
       "res": "sky130_fd_pr__res_xhigh_po_0p35", "cap": "sky130_fd_pr__cap_mim_m3_1"}
MAX_FINGER_W = 25.0        # um per finger
CAP_TOP = "c0"             # the MIM pin on the top plate (capm, met4 above); c1 = met3 bottom plate
GAP = 1000                 # nm between device cells in a row
STUB = 320                 # met2 stub width (via1/via2 landing), nm
STUB_MIN_PITCH = 480       # centre distance of two stubs (0.32 + 0.14 spacing + margin)
TRACK_W = 500              # met3 track width
TRACK_PITCH = 1000
SPINE_PITCH = 1000
M4_STUB = 1000


def um(x: float) -> int:
    return int(round(x * 1000 / 5.0)) * 5


# ----------------------------------------------------------------------------------------------
# step 1: devices -> generated units
# ----------------------------------------------------------------------------------------------

@dataclass
class Unit:
    name: str                  # instance name in the layout (cell name = dev_<name>)
    dev: str                   # schematic device it implements ('' for a dummy)
    kind: str                  # nfet pfet res cap
    params: dict               # generator params
    pins: dict                 # schematic pin -> net

    @property
    def cell(self) -> str:
        return "dev_" + self.name


def _fingers(w_tot: float, mult: int) -> tuple[int, float]:
    nf = max(mult, math.ceil(w_tot / MAX_FINGER_W - 1e-9))
    while abs(round(w_tot / nf, 2) * nf - w_tot) > 1e-6:
        nf += 1
    return nf, round(w_tot / nf, 2)


def units(s: design.Sizes | None = None, override: dict | None = None) -> dict[str, Unit]:
    """{unit name: Unit} for every schematic device (and the dummies).  `override` {unit: {param:
    value}} changes generator parameters in the LAYOUT only (planted faults; None in the block)."""
    s = s or design.Sizes()
    out: dict[str, Unit] = {}
    for d in design.devices(s):
        if d.kind in ("nfet", "pfet"):
            w_tot = d.params["W"] * d.params["mult"]
            parts = 2 if d.name.endswith(("_M1", "_M2")) else 1        # common-centroid halves
            nf, w = _fingers(w_tot / parts, d.params["mult"] if parts == 1 else 1)
            for k in range(parts):
                name = d.name + ("ab"[k] if parts > 1 else "")
                out[name] = Unit(name, d.name, d.kind, {"w": f"{w:.2f}", "l": f"{d.params['L']:.2f}", "nf": nf,
                                                        "guard": 1, "botc": 0}, dict(d.pins))
        elif d.kind == "res":
            out[d.name] = Unit(d.name, d.name, "res", {"w": "0.35", "l": f"{d.params['L']:.2f}", "nx": 1,
                                                       "guard": 1}, dict(d.pins))
        else:
            out[d.name] = Unit(d.name, d.name, "cap", {"w": f"{d.params['W']:.2f}", "l": f"{d.params['L']:.2f}",
                                                       "wmax": d.params["W"], "lmax": d.params["L"]}, dict(d.pins))
    # dummies: pfets beside the input pairs (all terminals AVDD), resistor units at both ends of
    # the gain array (both ends and body AVSS)
    a1 = out["A_M1a"]
    for k in range(4):
        out[f"DP{k}"] = Unit(f"DP{k}", "", "pfet", dict(a1.params, nf=1),
                             {"D": "AVDD", "G": "AVDD", "S": "AVDD", "B": "AVDD"})
    r = out["R2P_1"]
    for k in range(2):
        out[f"DR{k}"] = Unit(f"DR{k}", "", "res", dict(r.params), {"P": "AVSS", "M": "AVSS", "B": "AVSS"})
    for name, params in (override or {}).items():
        if name not in out:
            raise KeyError(f"override: no unit {name!r}")
        out[name].params = dict(out[name].params, **params)
    return out


def dummies(s: design.Sizes | None = None) -> dict:
    """{kit model: number of dummy devices} the layout draws (what LVS must find and set aside)."""
    out = {}
    for u in units(s).values():
        if not u.dev:
            m = GEN[u.kind]
            out[m] = out.get(m, 0) + (int(u.params.get("nf", 1)) if u.kind != "res" else 1)
    return out


def device_list(s: design.Sizes | None = None, override: dict | None = None) -> dict:
    """{cell name: (kit generator, params)} for cpelab.signoff.gencell (one cell per unit)."""
    return {u.cell: (GEN[u.kind], u.params) for u in units(s, override).values()}


# ----------------------------------------------------------------------------------------------
# step 2: placement plan
# ----------------------------------------------------------------------------------------------

def _mirror(left: list[str]) -> list[str]:
    """Op-amp A's list, then B's mirrored (A_x -> B_x in reverse order)."""
    return left + [n.replace("A_", "B_", 1) for n in reversed(left)]


def rows(s: design.Sizes | None = None) -> list[list[str]]:
    s = s or design.Sizes()
    u = units(s)
    chop = []
    for ch in ("CH1", "CH2", "CH3"):
        chop += [f"A_{ch}{x}" for x in ("s1n", "s1p", "x1n", "x1p", "x2p", "x2n", "s2p", "s2n")]
    # gain array: left half R2P interleaved with Rg units, right half the mirror with R2N
    rg = sorted([n for n in u if n.startswith("RG")], key=lambda n: (int(n[2:].split("_")[0]), n))
    r2p = sorted([n for n in u if n.startswith("R2P_")], key=lambda n: int(n.split("_")[1]))
    r2n = sorted([n for n in u if n.startswith("R2N_")], key=lambda n: int(n.split("_")[1]))
    half_g = len(rg) // 2
    gl, gr = rg[:half_g], rg[half_g:]

    def weave(a, g):
        seq, ia, ig = [], 0, 0
        while ia < len(a) or ig < len(g):
            if ia < len(a):
                seq.append(a[ia]); ia += 1
            if ig < len(g):
                seq.append(g[ig]); ig += 1
        return seq
    left = weave(r2p, gl)
    right = list(reversed(weave(r2n, gr)))
    rz_a = sorted([n for n in u if n.startswith("A_RZ")])
    rz_b = sorted([n for n in u if n.startswith("B_RZ")])
    res_row = rz_a + ["DR0"] + left + right + ["DR1"] + list(reversed(rz_b))
    pairs = ["DP0", "A_M1a", "A_M2a", "A_M2b", "A_M1b", "DP1", "DP2", "B_M1a", "B_M2a", "B_M2b", "B_M1b", "DP3"]
    pf = _mirror(["A_M0", "A_M9", "A_M10", "A_M7", "A_M8", "A_M12"])
    pf = pf[:len(pf) // 2] + ["MB3", "MB4", "MB7"] + pf[len(pf) // 2:]
    nf1 = _mirror(["A_M3", "A_M4"])
    nf1 = nf1[:2] + ["MB1", "MB2", "MB6"] + nf1[2:]
    nf2 = _mirror(["A_M5", "A_M6", "A_M11"])
    nf2 = nf2[:3] + ["MB5"] + nf2[3:]
    caps = ["A_CM", "CFP", "CFN", "B_CM"]
    plan = [caps, nf1, nf2, pf, pairs, _mirror(chop), res_row]
    placed = [n for r in plan for n in r]
    missing = sorted(set(u) - set(placed))
    dup = sorted({n for n in placed if placed.count(n) > 1})
    if missing or dup or set(placed) - set(u):
        raise ValueError(f"placement plan out of step with design.devices(): missing {missing}, twice {dup}, "
                         f"unknown {sorted(set(placed) - set(u))}")
    return plan


# ----------------------------------------------------------------------------------------------
# step 3: terminals of a generated cell
# ----------------------------------------------------------------------------------------------

@dataclass
class Term:
    pin: str
    x: int                 # stub centre x (cell coordinates)
    y: int                 # stub top (where the via sits)
    patch: db.Box | None   # met1 patch (bridge from the pad to the via), None for met4 terminals
    layer: str = "met2"    # stub layer: met2 (via1 on met1) or met4 (MIM plates)
    ring: bool = False     # bulk: mcon on the ring's li as well


def _boxes(cell, li):
    return [p.bbox() for p in db.Region(cell.begin_shapes_rec(li)).merged().each()]


def terminals(ly: db.Layout, cell: db.Cell, kind: str, lay: dict) -> list[Term]:
    h = STUB // 2
    if kind == "cap":
        m4 = sorted(_boxes(cell, lay["met4"]), key=lambda b: -b.area())
        top, bot = m4[0], m4[1]
        c1 = "c1" if CAP_TOP == "c0" else "c0"
        return [Term(CAP_TOP, top.center().x, top.bottom + 1000, None, "met4"),
                Term(c1, bot.center().x, bot.bottom + 1000, None, "met4")]
    li = db.Region(cell.begin_shapes_rec(lay["li"])).merged()
    ring = max(li.each(), key=lambda p: p.bbox().area()).bbox()
    bulk = Term("B", ring.left + 85, ring.bottom + 85, db.Box(ring.left + 85 - h, ring.bottom + 85 - h,
                                                             ring.left + 85 + h, ring.bottom + 85 + h), ring=True)
    m1 = _boxes(cell, lay["met1"])
    if kind == "res":
        pads = sorted(m1, key=lambda b: b.bottom)
        lo, hi = pads[0], pads[-1]
        xl, yl = lo.center().x, lo.center().y
        xh, yh = hi.center().x + 600, hi.center().y
        return [bulk, Term("P", xl, yl, db.Box(xl - h, yl - h, xl + h, yl + h)),
                Term("M", xh, yh, db.Box(hi.center().x - 125, yh - h, xh + h, yh + h))]
    gates = [b for b in m1 if b.width() > b.height()]
    sds = sorted([b for b in m1 if b.height() >= b.width()], key=lambda b: b.left)
    out = [bulk]
    for g in gates:
        c = g.center()
        out.append(Term("G", c.x, c.y, db.Box(c.x - h, c.y - h, c.x + h, c.y + h)))
    for i, b in enumerate(sds):
        c = b.center()
        x = c.x
        # a one-finger device: move the S/D vias out, away from the gate's stub
        if len(sds) == 2:
            x += -170 if i == 0 else 170
        out.append(Term("S" if i % 2 == 0 else "D", x, c.y,
                        db.Box(min(x, c.x) - h, c.y - h, max(x, c.x) + h, c.y + h)))
    xs = sorted(t.x for t in out)
    if any(b - a < STUB_MIN_PITCH for a, b in zip(xs, xs[1:])):
        raise RuntimeError(f"{cell.name}: terminal stubs closer than {STUB_MIN_PITCH} nm: {xs}")
    return out


# ----------------------------------------------------------------------------------------------
# step 4: placement and wiring
# ----------------------------------------------------------------------------------------------

class Ctx:
    def __init__(self, ly, top):
        self.ly, self.top = ly, top
        self.lay = {k: ly.layer(*v) for k, v in LAY.items()}

    def box(self, name, b: db.Box):
        b = db.Box(b.left // 5 * 5, b.bottom // 5 * 5, -((-b.right) // 5) * 5, -((-b.top) // 5) * 5)
        self.top.shapes(self.lay[name]).insert(b)

    def cut(self, name, x, y, size):
        h = size // 2
        self.top.shapes(self.lay[name]).insert(db.Box(x - h, y - h, x - h + size, y - h + size))

    def contacts(self, layer, box, size, pitch, encl):
        n = 0
        x = math.ceil((box.left + encl) / pitch) * pitch
        while x + size + encl <= box.right:
            y = math.ceil((box.bottom + encl) / pitch) * pitch
            while y + size + encl <= box.top:
                self.top.shapes(self.lay[layer]).insert(db.Box(x, y, x + size, y + size))
                y += pitch
                n += 1
            x += pitch
        return n

    def ring(self, inner: db.Box, width: int, implant: str, met1: bool = True):
        o = inner.enlarged(width, width)
        sides = [db.Box(o.left, o.bottom, o.right, inner.bottom), db.Box(o.left, inner.top, o.right, o.top),
                 db.Box(o.left, inner.bottom, inner.left, inner.top), db.Box(inner.right, inner.bottom, o.right, inner.top)]
        for b in sides:
            self.box("tap", b)
            self.box("li", b)
            self.box(implant, b.enlarged(125, 125))
            self.contacts("licon", b, 170, 340, 120)
            if met1:
                self.box("met1", b)
                self.contacts("mcon", b, 170, 360, 60)
        return o


@dataclass
class Pad:
    net: str
    x: int
    y: int
    layer: str


def place(out_gds: Path, devdir: Path, s: design.Sizes | None = None, override: dict | None = None) -> dict:
    s = s or design.Sizes()
    us = units(s, override)
    plan = rows(s)
    ly = db.Layout()
    ly.dbu = 0.001
    for u in us.values():
        f = devdir / f"{u.cell}.gds"
        if not f.is_file():
            raise RuntimeError(f"device cell {f} missing: run the generation step")
        ly.read(str(f))
    top = ly.create_cell(TOP)
    cx = Ctx(ly, top)
    lay = cx.lay
    h = STUB // 2

    # terminals per cell kind (cached per cell)
    tcache = {}

    def terms(u):
        if u.cell not in tcache:
            tcache[u.cell] = terminals(ly, ly.cell(u.cell), u.kind, lay)
        return tcache[u.cell]

    # ---- row geometry: channel (routing) below each row ----
    # first pass: x placement and each row's stubs per net
    row_items = []        # per row: list of (unit, origin x, bbox)
    for r in plan:
        x = 0
        items = []
        prev = None
        for n in r:
            c = ly.cell(us[n].cell)
            bb = c.bbox()
            if prev is not None and (prev != us[n].kind or prev == "cap"):
                x += 2500          # n-well / p-tap and MIM spacing between unlike neighbours
            items.append((us[n], x - bb.left, bb))
            x += bb.width() + GAP
            prev = us[n].kind
        row_items.append(items)
    # centre rows on each other
    widths = [max(o + bb.right for _, o, bb in items) for items in row_items]
    wmax = max(widths)
    for i, items in enumerate(row_items):
        dx = (wmax - widths[i]) // 2 // 5 * 5
        row_items[i] = [(u, o + dx, bb) for u, o, bb in items]

    # nets per channel
    chan_nets = []
    for items in row_items:
        d = {}
        for u, ox, bb in items:
            for t in terms(u):
                net = u.pins[t.pin]
                d.setdefault(net, []).append((ox + t.x) // 10 * 10)
        chan_nets.append(d)
    count = {}
    for d in chan_nets:
        for n in d:
            count[n] = count.get(n, 0) + 1
    spine_nets = sorted({n for n, k in count.items() if k > 1} | set(PINS),
                        key=lambda n: (PINS.index(n) if n in PINS else len(PINS), n))
    spine_x = {n: -4000 - (len(spine_nets) - i) * SPINE_PITCH for i, n in enumerate(spine_nets)}

    # track assignment per channel (left-edge packing)
    chan_tracks = []
    for d in chan_nets:
        iv = []
        for n, xs in d.items():
            lo = spine_x[n] - 400 if n in spine_x else min(xs) - 400
            iv.append((lo, max(xs) + 400, n))
        iv.sort()
        tracks = []         # list of end x per track
        assign = {}
        for lo, hi, n in iv:
            for k, end in enumerate(tracks):
                if lo > end + 1500:
                    tracks[k] = hi
                    assign[n] = (k, lo, hi)
                    break
            else:
                tracks.append(hi)
                assign[n] = (len(tracks) - 1, lo, hi)
        chan_tracks.append((len(tracks), assign))

    # y placement: channel then row, bottom to top
    MARGIN = 4000
    y = 0
    track_y = []
    row_y = []
    for (nt, assign), items in zip(chan_tracks, row_items):
        y += MARGIN
        ty = {n: y + (nt - 1 - k) * TRACK_PITCH for n, (k, _, _) in assign.items()}
        track_y.append(ty)
        y += nt * TRACK_PITCH + MARGIN
        row_y.append(y)
        y += max(bb.height() for _, _, bb in items)
    y_top = y

    # ---- instances, stubs, tracks ----
    spine_pts = {n: [] for n in spine_nets}
    for ri, items in enumerate(row_items):
        ry = row_y[ri]
        for u, ox, bb in items:
            oy = ry - bb.bottom
            top.insert(db.CellInstArray(ly.cell(u.cell).cell_index(), db.Trans(ox, oy)))
            for t in terms(u):
                net = u.pins[t.pin]
                x, yv = (ox + t.x) // 10 * 10, (oy + t.y) // 10 * 10     # cuts on the 5 nm grid
                ty = track_y[ri][net]
                if t.layer == "met4":
                    cx.box("met4", db.Box(x - M4_STUB // 2, ty - 250, x + M4_STUB // 2, yv))
                    cx.cut("via3", x, ty, 200)
                    continue
                p = t.patch.moved(ox, oy)
                cx.box("met1", p)
                cx.box("met1", db.Box(x - h, yv - h, x + h, yv + h))     # via1 centred in met1
                if t.ring:
                    cx.cut("mcon", x, yv, 170)
                    cx.box("li", db.Box(x - 85, yv - 85, x + 85, yv + 85))
                cx.cut("via1", x, yv, 150)
                cx.box("met2", db.Box(x - h, ty - 250, x + h, yv + h))
                cx.cut("via2", x, ty, 200)
        for net, (k, lo, hi) in chan_tracks[ri][1].items():
            ty = track_y[ri][net]
            cx.box("met3", db.Box(lo, ty - TRACK_W // 2, hi, ty + TRACK_W // 2))
            if net in spine_x:
                spine_pts[net].append(ty)
                cx.cut("via2", spine_x[net], ty, 200)

    # ---- hvi, nwell over the pfet devices (merged per row), guard rings ----
    content = top.bbox()
    for items, ry in zip(row_items, row_y):
        pb = db.Box()
        for u, ox, bb in items + [(None, 0, None)]:
            if u is not None and u.kind == "pfet":
                pb += bb.moved(ox, ry - bb.bottom)
            elif not pb.empty():          # one n-well over each run of neighbouring pfets
                cx.box("nwell", pb)
                pb = db.Box()
    g_in = db.Box(min(spine_x.values()) - 2000, -1000, content.right + 3000, y_top + 3000)
    g_out = cx.ring(g_in, 800, "psdm", met1=True)
    # n-well ring outside the p-tap ring: n-tap on nwell, AVDD
    n_in = g_out.enlarged(1500, 1500)
    n_tap = cx.ring(n_in.enlarged(-0, -0), 800, "nsdm", met1=True)
    nw_ring = n_tap.enlarged(400, 400)
    nwi = n_in.enlarged(-400, -400)          # n-well encloses the n-tap by 0.4 um on both sides
    for b in [db.Box(nw_ring.left, nw_ring.bottom, nw_ring.right, nwi.bottom),
              db.Box(nw_ring.left, nwi.top, nw_ring.right, nw_ring.top),
              db.Box(nw_ring.left, nwi.bottom, nwi.left, nwi.top),
              db.Box(nwi.right, nwi.bottom, nw_ring.right, nwi.top)]:
        cx.box("nwell", b)
    cx.box("hvi", nw_ring.enlarged(600, 600))

    # ---- spine columns, supplies to the rings, pins at the top edge ----
    edge = nw_ring.top + 600 + 1500
    for n in spine_nets:
        x = spine_x[n]
        ys = spine_pts[n]
        lo, hi = min(ys) - 250, max(ys) + 250
        if n in PINS:
            hi = edge
        cx.box("met2", db.Box(x - h, lo, x + h, hi))
        if n in PINS:
            cx.box("m2_pin", db.Box(x - h, edge - 1000, x + h, edge))
            top.shapes(lay["m2_lbl"]).insert(db.Text(n, db.Trans(x, edge - 500)))
        if n == "AVSS":        # onto the p-tap ring's met1 (top side)
            cx.cut("via1", x, (g_in.top + g_out.top) // 2, 150)
            cx.box("met1", db.Box(x - h, g_in.top, x + h, g_out.top))
        if n == "AVDD":        # onto the n-tap ring's met1 (top side)
            cx.cut("via1", x, (n_in.top + n_tap.top) // 2, 150)
    cx.box("bound", db.Box(nw_ring.left - 600, nw_ring.bottom - 600, nw_ring.right + 600, edge))

    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out_gds))
    bb = top.bbox()
    return {"gds": out_gds, "bbox_um": (bb.width() / 1000, bb.height() / 1000),
            "area_mm2": round(bb.width() * bb.height() / 1e12, 5), "rows": len(plan),
            "units": len(us), "spine_nets": len(spine_nets),
            "tracks_per_channel": [nt for nt, _ in chan_tracks]}


def generate_devices(devdir: Path, s: design.Sizes | None = None, override: dict | None = None,
                     reuse: Path | None = None) -> Path:
    """Every unit cell from the kit generators into devdir.  With `reuse` (a devdir generated
    without override) only the overridden cells are generated; the others are copied."""
    devs = device_list(s, override)
    if reuse is None:
        return gencell.generate(devs, devdir)
    import shutil
    todo = {k: devs[k] for k in ("dev_" + n for n in override or {})}
    try:
        gencell.generate(todo, devdir)
    except gencell.FlowError:
        # gencell also looks for a FET generator's "Device bounding box" line, which a resistor-only
        # run does not print: accept it when every requested cell was written
        if any(not (devdir / f"{k}.gds").is_file() for k in todo):
            raise
    for k in devs:
        if not (devdir / f"{k}.gds").is_file():
            shutil.copy(Path(reuse) / f"{k}.gds", devdir / f"{k}.gds")
    return devdir


def build(out_gds: Path, s: design.Sizes | None = None, override: dict | None = None,
          reuse: Path | None = None) -> Path:
    out_gds = Path(out_gds)
    devdir = generate_devices(out_gds.parent / "devices", s, override, reuse)
    info = place(out_gds, devdir, s, override)
    (out_gds.parent / "layout_info.txt").write_text("\n".join(f"{k}: {v}" for k, v in info.items()) + "\n")
    return info["gds"]


def render_png(gds: Path, png: Path, size=(1000, 960)) -> Path:
    """A picture of the layout (klayout.lay, every layer, full hierarchy) for the notes."""
    import klayout.lay as klay
    v = klay.LayoutView()
    v.load_layout(str(gds))
    v.max_hier()
    v.set_config("background-color", "#ffffff")
    v.zoom_fit()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    v.save_image(str(png), *size)
    return png


if __name__ == "__main__":
    import sys
    gds = build(OUT / f"{TOP}.gds")
    print(gds)
    print((OUT / "layout_info.txt").read_text())
    if "--png" in sys.argv:        # the picture in blocks/amplifier/layout/
        print(render_png(gds, design.HERE / "layout" / "chopper_ia_layout.png"))
