"""Layout of the self-test core `selftest_core`: the element, the amplifier and the clock cell, each
instanced from its own block's generated cell (never a copied GDS), plus the reference resistor
RREF, wired with klayout.db.  `build(out_gds, fault=None)` is what the sign-off flow calls.

Floorplan (core coordinates = the amplifier's own, um):

    +---------------------------------------------------------------------------------+ top edge:
    |  pins TEST VB AVDD AVSS IREF INN OUTP OUTN (met2)        DVDD (met4)             | pins
    |                                                         +--------------------+   |
    |   RREF (TEST -> INP, 1 MOhm, horizontal)                 |  chop_clk (mirrored)|  | MCLK, RSTB
    |                                                         +--------------------+   | (met3), DVSS
    |  channel: met3 tracks INP, AVSS, PH1, PH1B, PH2, PH2B, AVDD, AVSS(clock)          | (met4) on the
    | +-------------------------+   +---------------------------------------------+    | right edge
    | |  cpe_element             |   |  chopper_ia (pins on its top edge, left)     |    |
    | |  IN, VB on its top edge  |   |                                              |    |
    | +-------------------------+   +---------------------------------------------+    |
    +---------------------------------------------------------------------------------+
    DNW pin: the element's own pin on the core's left edge.

- The element stands in for the electrode on the amplifier's INP: its IN is wired to INP (met3
  track, 44 um), its RET is the substrate (its p-tap guard ring: a chip cannot lift it) and is
  strapped in metal to AVSS; VB and DNW are pins.  RREF (res_xhigh_po_0p35, 135 um, ~1 MOhm) runs
  from the TEST pin to INP: it sets INP's DC (the element is capacitive) and, with the element,
  forms the divider the self-test reads (README: V(INP)/V(TEST) = Z/(Z + RREF)).
- The clock cell is mirrored so that its shifter outputs face the amplifier, and sits GAP_CLK =
  100 um above the amplifier's edge, at the far (right) end from the amplifier's input pins; its
  outputs run on met3 tracks only right of the amplifier's analog pins (README: the distance).
  PHD1 = PH1, PHD1B = PH1B, PHD2 = PH1B, PHD2B = PH1 (make-before-break demodulator, as the
  amplifier's benches wire it).
- Supplies apart: AVDD/AVSS (3.3 V) to the amplifier, the element's ring, RREF's ring and the
  clock cell's shifters; DVDD/DVSS (1.8 V) only to the clock cell's divider, on met4.

Faults (planted, tests/test_selftest_*.py): `fault="swap_demod"` builds the core with the PHD1 and
PHD2 columns on each other's track (the demodulator mis-phased); the others edit a built GDS
(blocks.selftest.signoff).  GDS goes to build/ only.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from cpelab.signoff import gencell
from cpelab.signoff.layers import SKY130
from cpelab.spice import BUILD

TOP = "selftest_core"
PINS = ("AVDD", "AVSS", "DVDD", "DVSS", "IREF", "TEST", "INN", "VB", "DNW", "OUTP", "OUTN", "MCLK", "RSTB")
OUT = BUILD / "selftest" / "layout"
L = dict(SKY130, via2=(69, 44), met3=(70, 20), m3_pin=(70, 16), m3_lbl=(70, 5), via3=(70, 44),
         met4=(71, 20), m4_pin=(71, 16), m4_lbl=(71, 5), polyres=(66, 13))

GAP_ELEM = 20000        # element's right edge to the amplifier's left edge
GAP_CLK = 100000        # amplifier's top edge to the clock cell's bottom edge (README)
RREF_L = 135.0          # um of res_xhigh_po_0p35 (w 0.35): ~1 MOhm with the combined library
RREF_PARAMS = {"w": "0.35", "l": f"{RREF_L:.2f}", "nx": 1, "guard": 1}
COL = 320               # met2 column width
TW = 500                # met3 track width
# channel tracks (y, nm) above the amplifier's top edge (337.63 um)
Y_INP, Y_AVSS, Y_PH1, Y_PH1B, Y_PH2, Y_PH2B, Y_AVDD, Y_AVSS_CLK = (
    342000, 346000, 350000, 352000, 354000, 356000, 358000, 360000)
# amplifier pins -> core nets (PHD* on the clock phases)
AMP_NET = {"PH1": "PH1", "PH1B": "PH1B", "PH2": "PH2", "PH2B": "PH2B",
           "PHD1": "PH1", "PHD1B": "PH1B", "PHD2": "PH1B", "PHD2B": "PH1"}
SWAP = {"PHD1": "PH1B", "PHD2": "PH1"}          # fault swap_demod: two wires on the wrong track
CLK_TRACK = {"PH1": Y_PH1, "PH1B": Y_PH1B, "PH2": Y_PH2, "PH2B": Y_PH2B}


class _D:
    def __init__(self, ly, top):
        self.ly, self.top = ly, top

    def box(self, name, b):
        self.top.shapes(self.ly.layer(*L[name])).insert(b)

    def sq(self, name, cx, cy, half):
        self.box(name, db.Box(cx - half, cy - half, cx + half, cy + half))

    def v1(self, x, y):          # met1 -> met2
        self.sq("met1", x, y, 185)
        self.sq("via1", x, y, 75)
        self.sq("met2", x, y, 185)

    def v2(self, x, y):          # met2 -> met3
        self.sq("met2", x, y, 185)
        self.sq("via2", x, y, 100)
        self.sq("met3", x, y, 250)

    def v3(self, x, y):          # met3 -> met4
        self.sq("met3", x, y, 250)
        self.sq("via3", x, y, 100)
        self.sq("met4", x, y, 250)

    def vwire(self, name, x, y0, y1, w):
        self.box(name, db.Box(x - w // 2, min(y0, y1), x + w // 2, max(y0, y1)))

    def hwire(self, name, y, x0, x1, w):
        self.box(name, db.Box(min(x0, x1), y - w // 2, max(x0, x1), y + w // 2))

    def pin(self, name, layer, b):
        self.box(f"{layer}_pin", b)
        self.top.shapes(self.ly.layer(*L[f"{layer}_lbl"])).insert(
            db.Text(name, db.Trans(b.center().x, b.center().y)))


def _labels(ly, cell, lbl, pin) -> dict:
    """{label: pin box} of one cell (its own shapes)."""
    boxes = [s.bbox() for s in cell.shapes(ly.layer(*L[pin])).each()]
    out = {}
    for t in cell.shapes(ly.layer(*L[lbl])).each():
        if t.is_text():
            p = t.text.trans.disp
            b = next((b for b in boxes if b.contains(db.Point(p.x, p.y))), None)
            if b is not None:
                out[t.text.string] = b
    return out


def block_gds(work: Path) -> dict:
    """The three blocks' own cells, built by their own flows into work/ (in parallel), and RREF."""
    from cpelab import blocks
    work = Path(work)
    jobs = {"element": work / "element" / "cpe_element.gds",
            "amplifier": work / "amplifier" / "chopper_ia.gds",
            "clocks": work / "clocks" / "chop_clk.gds"}
    with ThreadPoolExecutor(3) as ex:
        futs = {k: ex.submit(blocks.get(k).flow.build_into, p) for k, p in jobs.items()}
        out = {k: Path(f.result()) for k, f in futs.items()}
    out["rref"] = rref_gds(work / "rref")
    return out


def rref_gds(devdir: Path) -> Path:
    """RREF from the kit's generator (a resistor-only run prints no FET bounding-box line)."""
    devs = {"dev_RREF": ("sky130_fd_pr__res_xhigh_po_0p35", RREF_PARAMS)}
    try:
        gencell.generate(devs, devdir)
    except gencell.FlowError:
        if not (Path(devdir) / "dev_RREF.gds").is_file():
            raise
    return Path(devdir) / "dev_RREF.gds"


def _ring_via_point(ly, ecell, t: db.Trans) -> tuple[int, int]:
    """A point on the element's p-tap guard ring's top bar (core coordinates) with met1 under it
    and no met2 of the element within 0.7 um: where AVSS is strapped to the ring (RET)."""
    ptap = (db.Region(ecell.begin_shapes_rec(ly.layer(*L["tap"]))) &
            db.Region(ecell.begin_shapes_rec(ly.layer(*L["psdm"])))).merged()
    ring = max(ptap.each(), key=lambda p: p.bbox().area()).bbox()
    m1 = db.Region(ecell.begin_shapes_rec(ly.layer(*L["met1"]))).merged()
    m2 = db.Region(ecell.begin_shapes_rec(ly.layer(*L["met2"]))).merged()
    bar = ptap & db.Region(db.Box(ring.left + 3000, ring.top - 3000, ring.right - 3000, ring.top))
    yb = bar.bbox().center().y // 10 * 10
    for dx in range(60000, 300000, 1000):
        x = (ring.right - dx) // 10 * 10
        pad = db.Region(db.Box(x - 185, yb - 185, x + 185, yb + 185))
        if (pad - m1).is_empty() and (pad.sized(700) & m2).is_empty() and (pad - bar).is_empty():
            p = t * db.Point(x, yb)
            return p.x, p.y
    raise RuntimeError("no free point on the element's guard-ring top bar for the AVSS strap")


def _clock_exits(ly, ccell) -> dict:
    """{net: (x, y)} in the clock cell's own coordinates: a via1 point on each shifter output
    track (and the AVDD track) 0.4 um from its far end, and one on the outer ring (AVSS)."""
    pins = _labels(ly, ccell, "m1_lbl", "m1_pin")
    m1 = db.Region(ccell.begin_shapes_rec(ly.layer(*L["met1"]))).merged()
    out = {}
    for net in ("PH1", "PH1B", "PH2", "PH2B", "AVDD"):
        c = pins[net].center()
        tr = [p.bbox() for p in m1.each() if p.bbox().contains(c) and p.bbox().height() <= 500]
        if not tr:
            raise RuntimeError(f"clock cell: no met1 track under pin {net}")
        b = tr[0]
        out[net] = ((b.right - 400) // 10 * 10, c.y)
    bb = ccell.bbox()
    out["AVSS"] = (bb.right - 400, bb.bottom + 11000)     # on the outer p-tap ring's right bar
    return out


def _import(ly, gds: Path, name: str):
    """Cell `name` of `gds` with its hierarchy copied into `ly`.  A child whose name another block
    already used gets a unique name (klayout appends $n), so two blocks' same-named device cells
    never merge; the kit's hd cells come from the clock cell only and keep their names."""
    src = db.Layout()
    src.read(str(gds))
    if src.cell(name) is None:
        raise RuntimeError(f"{gds}: no cell {name}")
    c = ly.create_cell(name)
    c.copy_tree(src.cell(name))
    return c


def build(out_gds: Path, fault: str | None = None, cells: dict | None = None) -> Path:
    """The core into out_gds.  `cells` ({element, amplifier, clocks, rref: GDS}) reuses built
    cells (planted-fault variants); otherwise every block's own flow builds its cell."""
    out_gds = Path(out_gds).resolve()
    work = out_gds.parent / "cells"
    cells = cells or block_gds(work)
    ly = db.Layout()
    ly.dbu = 0.001
    ecell, acell, ccell, rcell = (_import(ly, cells[k], n) for k, n in (
        ("element", "cpe_element"), ("amplifier", "chopper_ia"), ("clocks", "chop_clk"), ("rref", "dev_RREF")))
    top = ly.create_cell(TOP)
    d = _D(ly, top)

    # ---- amplifier at the origin
    top.insert(db.CellInstArray(acell.cell_index(), db.Trans()))
    abox = acell.bbox()
    apin = _labels(ly, acell, "m2_lbl", "m2_pin")
    ax = {k: b.center().x for k, b in apin.items()}
    a_top = abox.top

    # ---- element left of it, top edges aligned
    ebox = ecell.bbox()
    te = db.Trans(abox.left - GAP_ELEM - ebox.right, a_top - ebox.top)
    top.insert(db.CellInstArray(ecell.cell_index(), te))
    epin = {k: b.transformed(te) for k, b in _labels(ly, ecell, "m2_lbl", "m2_pin").items()}

    # ---- clock cell: mirrored (outputs towards the amplifier), right edge on the amplifier's
    cbox = ccell.bbox()
    y_cb = a_top + GAP_CLK
    tc = db.Trans(db.Trans.M90, abox.right + cbox.left, y_cb - cbox.bottom)   # x -> -x + dx
    top.insert(db.CellInstArray(ccell.cell_index(), tc))
    cb = cbox.transformed(tc)
    y_top = cb.top + 5000                      # the core's top edge: every top pin ends here
    x_right = max(abox.right, cb.right)

    # ---- RREF: horizontal (R90) in the channel above the element
    rbox = rcell.bbox()
    tr = db.Trans(db.Trans.R90, -118000, 355000)
    top.insert(db.CellInstArray(rcell.cell_index(), tr))
    rm1 = sorted((p.bbox() for p in db.Region(rcell.begin_shapes_rec(ly.layer(*L["met1"]))).merged().each()),
                 key=lambda b: b.bottom)
    g10 = lambda p: db.Point(p.x // 10 * 10, p.y // 10 * 10)      # cuts on the 5 nm grid
    p_end, m_end = g10(tr * rm1[0].center()), g10(tr * rm1[-1].center())
    rli = max((p.bbox() for p in db.Region(rcell.begin_shapes_rec(ly.layer(*L["li"]))).merged().each()),
              key=lambda b: b.area())
    r_bulk = g10(tr * db.Point(rli.left + 85, rli.bottom + 85))

    # ---- INP: element IN -> amplifier INP, and RREF's P end
    xin = epin["IN"].center().x
    d.vwire("met2", xin, epin["IN"].top - 100, Y_INP + 185, 1000)
    d.v2(xin, Y_INP)
    d.vwire("met2", ax["INP"], apin["INP"].bottom, Y_INP + 185, COL)
    d.v2(ax["INP"], Y_INP)
    d.hwire("met3", Y_INP, p_end.x, ax["INP"], TW)
    d.v1(p_end.x, p_end.y)
    d.vwire("met2", p_end.x, p_end.y, Y_INP, COL)
    d.v2(p_end.x, Y_INP)

    # ---- AVSS (RET): element ring <-> amplifier AVSS column <-> RREF's ring
    rx, ry = _ring_via_point(ly, ecell, te)
    d.v1(rx, ry)
    d.vwire("met2", rx, ry, Y_AVSS, COL)
    d.v2(rx, Y_AVSS)
    d.hwire("met3", Y_AVSS, rx, ax["AVSS"], TW)
    d.v2(ax["AVSS"], Y_AVSS)
    d.sq("li", r_bulk.x, r_bulk.y, 85)
    d.sq("mcon", r_bulk.x, r_bulk.y, 85)
    d.sq("met1", r_bulk.x, r_bulk.y, 160)
    d.sq("via1", r_bulk.x, r_bulk.y, 75)
    d.sq("met2", r_bulk.x, r_bulk.y, 160)
    d.vwire("met2", r_bulk.x, r_bulk.y, Y_AVSS, COL)
    d.v2(r_bulk.x, Y_AVSS)

    # ---- top-edge pins: straight met2 columns
    def top_pin(name, x, y0, w=COL):
        d.vwire("met2", x, y0, y_top, w)
        d.pin(name, "m2", db.Box(x - w // 2, y_top - 1000, x + w // 2, y_top))
    for k in ("AVDD", "AVSS", "IREF", "INN", "OUTP", "OUTN"):
        top_pin(k, ax[k], apin[k].bottom)
    top_pin("VB", epin["VB"].center().x, epin["VB"].bottom, 1000)
    d.v1(m_end.x, m_end.y)
    top_pin("TEST", m_end.x, m_end.y)
    # DNW: the element's own pin on the core's left edge
    d.pin("DNW", "m2", epin["DNW"])

    # ---- clock phases: clock exits -> met2 columns left of the clock cell -> met3 tracks -> amp pins
    ex = {k: tc * db.Point(*v) for k, v in _clock_exits(ly, ccell).items()}
    order = sorted(("PH1", "PH1B", "AVDD", "PH2", "PH2B", "AVSS"), key=lambda n: ex[n].y)
    track = dict(CLK_TRACK, AVDD=Y_AVDD, AVSS=Y_AVSS_CLK)
    for i, net in enumerate(order):               # lowest exit -> column nearest the cell
        p = ex[net]
        xc = cb.left - 3000 - 1500 * i
        d.v1(p.x, p.y)
        d.hwire("met2", p.y, xc - 160, p.x, 300)
        d.vwire("met2", xc, p.y + 150, track[net], COL)
        d.v2(xc, track[net])
        x_amp = ax["AVDD"] if net == "AVDD" else ax["AVSS"] if net == "AVSS" else None
        if x_amp is not None:
            d.hwire("met3", track[net], x_amp, xc, TW)
            d.v2(x_amp, track[net])
        else:
            pins = [a for a, n in AMP_NET.items() if n == net]
            if fault == "swap_demod":
                pins = [a for a in AMP_NET if (SWAP.get(a) or AMP_NET[a]) == net]
            x0 = min(ax[a] for a in pins)
            d.hwire("met3", track[net], x0, xc, TW)
            for a in pins:
                d.vwire("met2", ax[a], apin[a].bottom, track[net] + 185, COL)
                d.v2(ax[a], track[net])
    # DVDD up to the top edge on met4; DVSS down below the cell, right to the right edge
    cm4 = {k: b.transformed(tc) for k, b in _labels(ly, ccell, "m4_lbl", "m4_pin").items()}
    xd = cm4["DVDD"].center().x
    d.vwire("met4", xd, cm4["DVDD"].bottom, y_top, 600)
    d.pin("DVDD", "m4", db.Box(xd - 300, y_top - 1000, xd + 300, y_top))
    xs, ys = cm4["DVSS"].center().x, cb.bottom - 4000
    d.vwire("met4", xs, cm4["DVSS"].top, ys - 300, 600)
    d.hwire("met4", ys, xs - 300, x_right, 600)
    d.pin("DVSS", "m4", db.Box(x_right - 1000, ys - 300, x_right, ys + 300))
    # MCLK, RSTB: met3 from the divider's pins to the right edge
    for k, b in _labels(ly, ccell, "m3_lbl", "m3_pin").items():
        bt = b.transformed(tc)
        y = bt.center().y
        d.hwire("met3", y, bt.left, x_right, 400)
        d.pin(k, "m3", db.Box(x_right - 1000, y - 200, x_right, y + 200))
    bnd = top.bbox()
    top.shapes(ly.layer(*L["bound"])).insert(bnd)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out_gds))
    (out_gds.parent / "layout_info.txt").write_text(
        f"core {bnd.width() / 1000:.2f} x {bnd.height() / 1000:.2f} um = {bnd.area() / 1e12:.5f} mm2\n"
        f"clock cell bottom edge to amplifier top edge: {(cb.bottom - a_top) / 1000:.1f} um\n"
        f"clock cell to the amplifier's INP pin: {(cb.left - ax['INP']) / 1000:.1f} um (x), "
        f"{(cb.bottom - a_top) / 1000:.1f} um (y)\n")
    return out_gds


def built_cells(work: Path = OUT / "cells") -> dict | None:
    """The cells a previous build left in work/ ({element, amplifier, clocks, rref}), or None."""
    c = {"element": work / "element/cpe_element.gds", "amplifier": work / "amplifier/chopper_ia.gds",
         "clocks": work / "clocks/chop_clk.gds", "rref": work / "rref/dev_RREF.gds"}
    return c if all(p.is_file() for p in c.values()) else None


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="build the self-test core's GDS into build/selftest/layout")
    ap.add_argument("--fault", default=None, choices=(None, "swap_demod"))
    ap.add_argument("--reuse", action="store_true", help="reuse the block cells of the last build")
    a = ap.parse_args(argv)
    g = build(OUT / f"{TOP}.gds", fault=a.fault, cells=built_cells() if a.reuse else None)
    print(g)
    print((g.parent / "layout_info.txt").read_text())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
