"""The clock cell chop_clk: the placed-and-routed hd divider (blocks.clocks.pnr) and two drawn level
shifters (blocks.clocks.layout) at its border to the 3.3 V domain, wired by klayout.db.

  - the divider stands in its own isolated p-well: deep n-well under it with an n-well ring
    around its edge (DVSS, the hd cells' p-well, apart from AVSS, the substrate of the shifters);
  - ls1 (PH1) and ls2 (PH2) to its right, 10 um away, stacked with their AVSS guard rings shared;
  - PH1/PH2 of the divider (met3 pins on its right edge) run on met3 to each shifter's IN pin, down a
    via2/via1 stack; DVDD and DVSS leave the divider's met4 straps (DVDD up, DVSS down), run on met4
    to the right end of the shifters' DVDD/DVSS tracks and drop through via3/via2/via1 stacks;
    ls2's AVDD joins ls1's on a met4 riser; AVSS through the shared rings;
  - an outer p-tap guard ring (AVSS) around the whole cell; pins as pin shapes with labels:
    MCLK/RSTB (met3), DVDD/DVSS (met4), PH1/PH1B/PH2/PH2B/AVDD/AVSS (met1).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from cpelab.signoff import Cell, Flow
from cpelab.signoff.layers import SKY130
from cpelab.spice import BUILD

from . import layout as LS
from . import netlist as _netlist
from . import pnr, synth

TOP = "chop_clk"
PINS = ("MCLK", "RSTB", "PH1", "PH1B", "PH2", "PH2B", "DVDD", "DVSS", "AVDD", "AVSS")
OUT = BUILD / "clocks/clockcell"
L = dict(SKY130, via2=(69, 44), met3=(70, 20), m3_pin=(70, 16), m3_lbl=(70, 5), via3=(70, 44),
         met4=(71, 20), m4_pin=(71, 16), m4_lbl=(71, 5))
GAP_LS = 10000        # divider (deep n-well ring) to the shifters' guard ring


def _pins_of(ly, cell) -> dict:
    """{label: pin box} from a cell's met1/met3 pin shapes and labels."""
    out = {}
    for pin, lbl in (("m1_pin", "m1_lbl"), ("m3_pin", "m3_lbl")):
        boxes = [s.bbox() for s in cell.shapes(ly.layer(*L[pin])).each()]
        for t in cell.shapes(ly.layer(*L[lbl])).each():
            if t.is_text():
                p = t.text.trans.disp
                b = next((b for b in boxes if b.contains(db.Point(p.x, p.y))), None)
                if b is not None:
                    out[t.text.string] = b
    return out


class _D:
    def __init__(self, ly, top):
        self.ly, self.top = ly, top

    def box(self, name, b):
        self.top.shapes(self.ly.layer(*L[name])).insert(b)

    def sq(self, name, cx, cy, half):
        self.box(name, db.Box(cx - half, cy - half, cx + half, cy + half))

    def stack(self, cx, cy, upto: str):
        """via1 (met1 below) .. via2 .. [via3] at one point; pads meet the enclosure rules."""
        self.sq("via1", cx, cy, 75)
        self.sq("met2", cx, cy, 185)
        self.sq("via2", cx, cy, 100)
        self.sq("met3", cx, cy, 250)          # 0.5 x 0.5: met3 minimum area 0.24 um2
        if upto == "met4":
            self.sq("via3", cx, cy, 100)
            self.sq("met4", cx, cy, 250)

    def wire(self, name, p0, p1, w):
        (x0, y0), (x1, y1) = p0, p1
        h = w // 2
        self.box(name, db.Box(min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h))


def build(out_gds: Path) -> Path:
    out_gds = Path(out_gds).resolve()
    work = out_gds.parent
    div_gds = pnr.DIV_FLOW.build_into(work / "chop_div.gds")
    ls_gds = LS.FLOW.build_into(work / "ls" / "ls_1v8_3v3.gds")
    ly = db.Layout()
    ly.dbu = 0.001
    ly.read(str(div_gds))
    ly.read(str(ls_gds))
    div, ls = ly.cell(pnr.TOP), ly.cell(LS.TOP)
    top = ly.create_cell(TOP)
    d = _D(ly, top)
    # divider at the origin (die 0..40 um), deep n-well + n-well ring
    top.insert(db.CellInstArray(div.cell_index(), db.Trans()))
    die = db.Box(0, 0, 40000, 40000)
    dnw = die.enlarged(1000, 1000)
    d.box("dnwell", dnw)
    ring_o, ring_i = dnw.enlarged(1500, 1500), dnw.enlarged(-1500, -1500)
    for b in (db.Box(ring_o.left, ring_o.bottom, ring_o.right, ring_i.bottom),
              db.Box(ring_o.left, ring_i.top, ring_o.right, ring_o.top),
              db.Box(ring_o.left, ring_i.bottom, ring_i.left, ring_i.top),
              db.Box(ring_i.right, ring_i.bottom, ring_o.right, ring_i.top)):
        d.box("nwell", b)
    # its n-tap ring (metal-connected taps in the n-well ring, nwell.4), centred in the ring
    LS._Draw(ly, top).tap_ring(dnw.enlarged(-400, -400), 800, implant="nsdm")
    # shifters: ring outer = bound box; ls2 on ls1 with the ring bars on top of each other
    lsp = _pins_of(ly, ls)
    bound = next(s.bbox() for s in ls.shapes(ly.layer(*L["bound"])).each())
    ringw = 800
    dx = ring_o.right + GAP_LS - bound.left
    dy1 = -20000 - bound.bottom
    dy2 = dy1 + bound.height() - ringw
    t1, t2 = db.Trans(dx, dy1), db.Trans(dx, dy2)
    top.insert(db.CellInstArray(ls.cell_index(), t1))
    top.insert(db.CellInstArray(ls.cell_index(), t2))
    p1 = {k: b.transformed(t1) for k, b in lsp.items()}
    p2 = {k: b.transformed(t2) for k, b in lsp.items()}
    # PH1/PH2: divider met3 pins -> shifter IN pins
    dpin = _pins_of(ly, div)
    for ph, pp in (("P1L", p1), ("P2L", p2)):
        a = dpin[ph].center()
        tgt = pp["IN"]
        cx, cy = tgt.left + 300, tgt.center().y
        d.stack(cx, cy, "met3")
        d.wire("met3", (a.x, a.y), (cx, a.y), 400)
        d.wire("met3", (cx, a.y), (cx, cy), 400)
    # supplies: stacks at the right end of the shifters' DVDD/DVSS tracks
    # right end of the DVDD track (the AVSS track alone runs on to the ring)
    track_right = next(s.bbox().right for s in ls.shapes(ly.layer(*L["met1"])).each()
                       if s.bbox().height() == LS.TW and s.bbox().contains(lsp["DVDD"].center()))
    xr = track_right + dx
    x_dvdd, x_dvss = xr - 2600, xr - 1400
    y_top = dy2 + bound.top + 3000
    y_bot = dy1 + bound.bottom - 3000
    # the divider's met4 straps: DVDD at x = 19.06 um, DVSS at 29.06 um (DEF of pnr_hd.tcl)
    m4 = [s.bbox() for s in div.shapes(ly.layer(*L["met4"])).each()] + \
         [s.bbox() for c in div.each_child_cell() for s in ly.cell(c).shapes(ly.layer(*L["met4"])).each()]
    straps = sorted({(b.center().x, b.bottom, b.top) for b in m4 if b.height() > 20000})
    if len(straps) < 2:
        raise RuntimeError(f"divider met4 straps not found: {straps}")
    sdvdd = min(straps, key=lambda s: abs(s[0] - 19060))
    sdvss = min(straps, key=lambda s: abs(s[0] - 29060))
    W4 = 600
    d.wire("met4", (sdvdd[0], sdvdd[2]), (sdvdd[0], y_top), W4)
    d.wire("met4", (sdvdd[0], y_top), (x_dvdd, y_top), W4)
    d.wire("met4", (x_dvdd, y_top), (x_dvdd, p1["DVDD"].center().y), W4)
    d.wire("met4", (sdvss[0], sdvss[1]), (sdvss[0], y_bot), W4)
    d.wire("met4", (sdvss[0], y_bot), (x_dvss, y_bot), W4)
    d.wire("met4", (x_dvss, y_bot), (x_dvss, p2["DVSS"].center().y), W4)
    for pp in (p1, p2):
        d.stack(x_dvdd, pp["DVDD"].center().y, "met4")
        d.stack(x_dvss, pp["DVSS"].center().y, "met4")
    # AVDD of ls2 down to ls1's on met4 (left end of the tracks, right of the IN stack)
    x_avdd = p1["AVDD"].left + 1200
    d.wire("met4", (x_avdd, p1["AVDD"].center().y), (x_avdd, p2["AVDD"].center().y), W4)
    for pp in (p1, p2):
        d.stack(x_avdd, pp["AVDD"].center().y, "met4")
    # the divider's n-tap ring on DVDD in metal: a via stack where the DVDD riser crosses its top bar
    d.stack(sdvdd[0], dnw.top, "met4")          # the bar spans dnw.top -+ 0.4 um
    # outer p-tap guard ring around everything, on AVSS in metal: a met1 bar from ls1's ring
    inner = db.Box(ring_o.left - 2000, y_bot - 2000, dx + bound.right + 2000, y_top + 2000)
    outer = LS._Draw(ly, top).tap_ring(inner, 800)
    yb = dy1 + bound.center().y
    d.box("met1", db.Box(dx + bound.right - ringw, yb - 500, inner.right, yb + 500))
    d.box("bound", outer)
    # pins
    def pin(name, layer, b):
        d.box(f"{layer}_pin", b)
        top.shapes(ly.layer(*L[f"{layer}_lbl"])).insert(db.Text(name, db.Trans(b.center().x, b.center().y)))
    pin("MCLK", "m3", dpin["MCLK"])
    pin("RSTB", "m3", dpin["RSTB"])
    pin("PH1", "m1", p1["OUT"])
    pin("PH1B", "m1", p1["OUTB"])
    pin("PH2", "m1", p2["OUT"])
    pin("PH2B", "m1", p2["OUTB"])
    pin("AVDD", "m1", p1["AVDD"])
    pin("AVSS", "m1", p1["AVSS"])
    pin("DVDD", "m4", db.Box(x_dvdd - 300, y_top - 300, x_dvdd + 300, y_top + 300))
    pin("DVSS", "m4", db.Box(x_dvss - 300, y_bot - 300, x_dvss + 300, y_bot + 300))
    ly.write(str(out_gds))
    return out_gds


def lvs_netlist(source: str = "repo") -> Path:
    """chop_clk (xschem, LVS form: chop_clk and ls_1v8_3v3) + the divider's hd netlist + the kit's
    hd SPICE."""
    sch = _netlist.netlist(TOP, out_dir=BUILD / "clocks/netlist_lvs", lvs=True).read_text()
    p = OUT / "chop_clk_lvs.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(f'.include "{synth.hd_spice()}"\n' + pnr.divider_lvs_text() + "\n" + sch)
    return p


STRUCTURE = (
    ("ring", {"ring": ("tap", "psdm"), "content": ("poly", "diff", "nwell", "dnwell", "met1", "met2", "met3"),
              "label": "closed p-tap guard ring"}),
    ("covered", {"what": ("nwell",), "by": "nwell", "label": "n-well"}),
)
CELL = Cell(top=TOP, pins=PINS, out=OUT, build=build, schematic=lvs_netlist, layers=L,
            devices=pnr.LazyDevices(pnr.hd_cells) + LS.KIT_DEVICES, structure=STRUCTURE[:1], lvs_exact=False,
            lvs_extract="extract_hier.tcl")
FLOW = Flow(CELL)


# ---------------------------------------------------------------- planted faults
def _load(src: Path):
    ly = db.Layout()
    ly.read(str(src))
    return ly, ly.cell(TOP)


def _wires(ly, top, layer, vertical: bool):
    """Wire shapes (not pads) of the top cell on `layer`, long side vertical or horizontal."""
    out = []
    for s in top.shapes(ly.layer(*L[layer])).each():
        b = s.bbox()
        if (b.height() > 5 * b.width()) if vertical else (b.width() > 5 * b.height()):
            out.append(s)
    return out


def fault_spacing(src: Path, dst: Path) -> Path:
    """The DVSS met4 riser moved to 0.15 um from the DVDD riser (met4 spacing 0.3 um)."""
    ly, top = _load(src)
    v = sorted(_wires(ly, top, "met4", True), key=lambda s: s.bbox().center().x)
    a, b = v[-2], v[-1]                 # the DVDD and DVSS risers right of the shifters' tracks
    gap = b.bbox().left - a.bbox().right
    b.transform(db.Trans(-(gap - 150), 0))
    return LS._faults._write(ly, dst)


def fault_open(src: Path, dst: Path) -> Path:
    """The met3 wire from the divider's PH1 pin towards ls1 deleted."""
    ly, top = _load(src)
    h = sorted(_wires(ly, top, "met3", False), key=lambda s: s.bbox().center().y)
    if not h:
        raise RuntimeError("fault_open: no met3 wire")
    top.shapes(ly.layer(*L["met3"])).erase(h[0])       # PH1 runs below PH2
    return LS._faults._write(ly, dst)


def fault_guard_cut(src: Path, dst: Path) -> Path:
    return LS._faults.cut_guard_ring(src, dst, TOP)


FAULTS = {"spacing": fault_spacing, "open": fault_open, "guard_cut": fault_guard_cut}
CELL.faults.update(FAULTS)
