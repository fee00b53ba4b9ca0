"""Element-specific planted layout faults for the shared connectivity check
(cpelab.signoff.connect via FLOW.check_connectivity): each must make it fail, while LVS cannot see
them (Magic's extraction joins every p-tap outside the deep n-well through the substrate).
Proven in tests/test_element_layout_issue8.py.  LVS_FAULTS: a capacitor dummy deleted from the GDS
(LVS exact count), proven in tests/test_element_dummies.py.

  no_straps       the met1 straps from the resistor rings to the outer ring deleted (Release 3's
                  state: the rings and Rp's RET end reach RET only through the substrate)
  ring_metal_cut  the outer ring's li/met1 and contacts cut 1 um either side of the RET pin, tap kept

(Moved from blocks/element/metal.py, whose element-only tap check duplicated the shared one.)
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from cpelab.signoff.layers import SKY130 as L

TOP = "cpe_element"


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


def fault_dummy_missing(src: Path, dst: Path, top: str = TOP, kind: str = "DX") -> Path:
    """Delete one dummy device instance (kind "DX": a row-end capacitor dummy; "seg": the first
    resistor-array end dummy is not a separate cell name, so "DX" is the layout-level fault; the
    resistor dummies are planted in the extracted netlist, tests/test_layout_proof.py).  LVS must
    fail on the device count."""
    def fn(ly, cell):
        victims = [i for i in cell.each_inst() if i.cell.name.startswith(f"dev_{kind}_")]
        if not victims:
            raise RuntimeError(f"fault_dummy_missing: no dev_{kind}_* instance")
        cell.erase(victims[0])
    return _edit(src, dst, top, fn)


# LVS faults (the layout's dummies): proven in tests/test_element_dummies.py
LVS_FAULTS = {"dummy_missing": fault_dummy_missing}
