"""Metal connectivity of the element's layout: which net every tap reaches through contacts and
metal alone (tap - licon - li - mcon - met1 - via1 - met2), without the substrate or the wells.

Issue 8: no net may be joined only through substrate or well.  Release 3 tied the resistor guard
rings (and Rp's RET end, which lands on its ring) to RET only through the substrate; LVS cannot see
that, because Magic's extraction merges every p-tap outside the deep n-well into one substrate
node.  This check walks the metal instead:
  - every p-tap outside the deep n-well (guard rings) must reach the RET pin in metal,
  - every p-tap inside it (the gate capacitors' p-well taps) the PW net label,
  - every n-tap (the n-well ring) the DNW pin,
pins_at_edge(): every pin is a pin-purpose shape (68/16, 69/16, ...) with its label, on drawn
met1 or higher, touching the cell boundary (ready for a top level to wire to).
(A generic version for any cell is being written in cpelab/signoff on another branch; this one
knows the element's nets.)

    python -m blocks.element.metal [GDS]
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

from cpelab.signoff.layers import SKY130 as L

from .netlists import LAYOUT_OUT

TOP = "cpe_element"
# conductors and the cuts between them: the tap diffusion itself is NOT a conductor here, so a ring
# whose li and met1 are cut but whose tap is kept falls apart into its pieces
LAYERS = ("li", "mcon", "met1", "via1", "met2")
STACK = (("li", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"))
TEXTS = {"li": "li_lbl", "met1": "m1_lbl", "met2": "m2_lbl"}
EXPECT = {"ptap_out": "RET", "ptap_in": "PW", "ntap": "DNW"}


def tap_contact_nets(gds: Path, top: str = TOP) -> dict:
    """{(tap class, net name or ''): number of tap contacts}: every licon on a tap, by the net its
    li reaches through metal alone.  Classes: 'ptap_out' (p-tap outside the deep n-well: guard
    rings), 'ptap_in' (inside: p-well taps), 'ntap' (the n-well ring)."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise RuntimeError(f"{gds}: no top cell {top}")
    cell.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    reg = {n: l2n.make_layer(ly.layer(*L[n]), n) for n in LAYERS}
    for n in LAYERS:
        l2n.connect(reg[n])
    for a, b in STACK:
        l2n.connect(reg[a], reg[b])
    for metal, lb in TEXTS.items():
        l2n.connect(reg[metal], l2n.make_text_layer(ly.layer(*L[lb]), lb))
    l2n.extract_netlist()

    def flat(name):
        return db.Region(cell.begin_shapes_rec(ly.layer(*L[name]))).merged()
    cont = flat("licon") & flat("tap")
    psdm, nsdm, dnw = flat("psdm"), flat("nsdm"), flat("dnwell")
    classes = {"ptap_out": (cont & psdm) - dnw, "ptap_in": (cont & psdm) & dnw, "ntap": cont & nsdm}
    out: dict = {}
    seen = {k: 0 for k in classes}
    circ = next(l2n.netlist().each_circuit_top_down())
    for net in circ.each_net():
        li = l2n.shapes_of_net(net, reg["li"], True)
        if li.is_empty():
            continue
        for cls, r in classes.items():
            n = r.inside(li).count()
            if n:
                out[(cls, net.name or "")] = out.get((cls, net.name or ""), 0) + n
                seen[cls] += n
    for cls, r in classes.items():
        if r.count() > seen[cls]:
            out[(cls, "(no li)")] = r.count() - seen[cls]
    return out


def check(gds: Path, top: str = TOP) -> list[str]:
    """Problems ([] = every tap contact reaches its net in metal)."""
    res = tap_contact_nets(gds, top)
    probs = [f"{n} {cls} contact(s) reach {net or 'an unlabelled net'} in metal, not {EXPECT[cls]}"
             for (cls, net), n in sorted(res.items()) if net != EXPECT[cls]]
    for cls in EXPECT:
        if not any(c == cls for c, _ in res):
            probs.append(f"no {cls} contact found")
    return probs


# ---- pins ---------------------------------------------------------------------------------------
PIN_LAYERS = {"met1": ("m1_pin", "m1_lbl"), "met2": ("m2_pin", "m2_lbl"), "met3": ("m3_pin", "m3_lbl")}


def pins_at_edge(gds: Path, top: str = TOP) -> dict:
    """{pin name: metal} for every label on a pin-purpose shape (met1 or higher) that lies on drawn
    metal and touches the cell boundary (prBoundary 235/4, else the cell's bounding box)."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise RuntimeError(f"{gds}: no top cell {top}")
    bound = db.Region(cell.shapes(ly.layer(*L["bound"]))).bbox()
    if bound.empty():
        bound = cell.bbox()
    edge = db.Region(bound) - db.Region(bound.enlarged(-10, -10))
    found = {}
    for metal_name, (pin, lbl) in PIN_LAYERS.items():
        if pin not in L:
            continue
        shapes = db.Region(cell.begin_shapes_rec(ly.layer(*L[pin]))).merged()
        drawn = db.Region(cell.begin_shapes_rec(ly.layer(*L[metal_name])))
        for t in cell.shapes(ly.layer(*L[lbl])).each():
            if not t.is_text():
                continue
            p = t.text.trans.disp
            hit = [s for s in shapes.each() if s.bbox().contains(db.Point(p.x, p.y))]
            if hit and not (db.Region(hit[0]) & edge).is_empty() and (db.Region(hit[0]) - drawn).is_empty():
                found[t.text.string] = metal_name
    return found


# ---- planted faults (each must make check() fail; tests/test_element_layout_metal.py) ----------

def _edit(src: Path, dst: Path, top: str, fn) -> Path:
    ly = db.Layout()
    ly.read(str(src))
    cell = ly.cell(top)
    fn(ly, cell)
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return dst


def fault_no_straps(src: Path, dst: Path, top: str = TOP) -> Path:
    """Delete the met1 straps from the resistor rings to the outer ring (Release 3's state: the
    rings and Rp's RET end reach RET only through the substrate)."""
    def fn(ly, cell):
        m1 = ly.layer(*L["met1"])
        right = db.Region(cell.shapes(ly.layer(*L["tap"]))).bbox().right
        straps = [s for s in cell.shapes(m1).each()
                  if s.bbox().height() == 1000 and s.bbox().right == right and s.bbox().width() > 2000]
        if not straps:
            raise RuntimeError("fault_no_straps: no strap found")
        for s in straps:
            cell.shapes(m1).erase(s)
    return _edit(src, dst, top, fn)


def fault_ring_metal_cut(src: Path, dst: Path, top: str = TOP, gap_um: float = 2.0) -> Path:
    """Cut the outer ring's li and met1 (and their contacts) on both sides of the RET pin, tap and
    its implant kept: the ring then reaches the pin only through the tap diffusion."""
    def fn(ly, cell):
        pin = db.Region(cell.shapes(ly.layer(*L["m1_pin"]))).bbox()
        tapbb = db.Region(cell.shapes(ly.layer(*L["tap"]))).bbox()
        if pin.empty():
            raise RuntimeError("fault_ring_metal_cut: no met1 pin")
        g = int(gap_um * 1000)
        cuts = db.Region()
        for x in (pin.left - 1000 - g, pin.right + 1000):
            cuts.insert(db.Box(x, tapbb.bottom - 500, x + g, tapbb.bottom + 3000))
        for name in ("li", "licon", "mcon", "met1"):
            li = ly.layer(*L[name])
            r = db.Region(cell.shapes(li))
            if (r & cuts).is_empty():
                continue
            keep = r - cuts
            cell.shapes(li).clear()
            cell.shapes(li).insert(keep)
    return _edit(src, dst, top, fn)


FAULTS = {"no_straps": fault_no_straps, "ring_metal_cut": fault_ring_metal_cut}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    gds = Path(argv[0]) if argv else LAYOUT_OUT / f"{TOP}.gds"
    p = check(gds)
    print("\n".join(p) if p else f"{gds}: every tap reaches its net in metal")
    return 1 if p else 0


if __name__ == "__main__":
    raise SystemExit(main())
