"""The amplifier cell for the shared sign-off flow: CELL (cpelab.signoff.Cell) and FLOW.

    python -m blocks.amplifier.signoff [build|drc|lvs|structure|pex|signoff] [--gds FILE] [--sch sizing|repo]

block.py declares `flow=FLOW`, so the Makefile's pattern targets (amplifier-layout, -drc, -lvs,
-signoff, -pex) run this cell.

LVS reference: the xschem LVS netlist of the schematic written from design.Sizes() into build/
(source 'sizing', follows a size change as the layout does) or of the committed chopper_ia.sch
('repo').  `lvs_exact=False`: the schematic draws each FET as one device (W=200 nf=1 for the input
pair), the layout splits it into fingers and common-centroid halves, so device COUNTS per finger
size cannot be equal; the flow still compares netgen's verdict (merged parallel W, series L) and,
per model and L, the totals W x m (FETs) and L x m (resistors).  Dummies carry no schematic device:
they are removed from the extracted netlist before the comparison only if every terminal is on one
supply net (`strip_dummies`), and counted in the report.
"""
from __future__ import annotations

import re
import sys
import tempfile
from pathlib import Path

from cpelab import netlist as xs
from cpelab.signoff import Cell, Flow

from . import design
from .placement import LAY, OUT, PINS, TOP

KIT_DEVICES = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5",
               "sky130_fd_pr__res_xhigh_po_0p35", "sky130_fd_pr__cap_mim_m3_1")

STRUCTURE = (
    ("ring", {"ring": ("tap", "psdm"), "content": ("poly", "diff", "met3", "met4"),
              "label": "closed p-tap guard ring (AVSS) around the amplifier"}),
    ("ring", {"ring": ("tap", "nsdm"), "content": ("poly", "diff", "met3", "met4"),
              "label": "closed n-tap ring on n-well (AVDD) around the amplifier"}),
)


def _build(out_gds: Path) -> Path:
    from .placement import build
    return build(out_gds)


def schematic_netlist(source: str = "sizing") -> Path:
    if source == "repo":
        return xs.cached_netlist(design.HERE / f"{TOP}.sch", OUT.parent / "netlist_lvs", True)
    if source != "sizing":
        raise ValueError(f"schematic source {source!r}: 'sizing' or 'repo'")
    OUT.mkdir(parents=True, exist_ok=True)
    d = Path(tempfile.mkdtemp(prefix="sch_", dir=OUT))
    sch, _ = design.write(d)
    return xs.cached_netlist(sch, d, True)


DUMMY_NETS = ("AVDD", "AVSS")


def strip_dummies(lay_sp: Path, top: str = TOP, expected: dict | None = None) -> tuple[Path, dict]:
    """Copy of the extracted netlist without the dummy devices: kit FETs/resistors whose every
    terminal sits on one supply net (AVDD or AVSS).  Returns (new netlist, {model: removed count}).
    `expected` ({model: count}, from placement.dummies()) must equal what was removed, else FlowError:
    a real device shorted to a supply is not silently dropped, and a lost dummy is seen."""
    from cpelab.signoff.tools import FlowError
    text = Path(lay_sp).read_text()
    lines = text.replace("\n+", " ").splitlines()
    out, removed, inside = [], {}, False
    for ln in lines:
        low = ln.strip().lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == top.lower()
        elif low.startswith(".ends"):
            inside = False
        toks = ln.split()
        if inside and toks and toks[0][0] in "Xx":
            model = next((t for t in toks[1:] if t.lower() in KIT_DEVICES), None)
            if model and model.lower() != "sky130_fd_pr__cap_mim_m3_1":
                nodes = toks[1:toks.index(model)]
                if len(set(nodes)) == 1 and nodes[0] in DUMMY_NETS:
                    removed[model] = removed.get(model, 0) + 1
                    continue
        out.append(ln)
    if expected is not None and removed != expected:
        raise FlowError(f"{lay_sp}: removed dummies {removed}, the layout draws {expected}")
    dst = Path(lay_sp).with_name(Path(lay_sp).stem + "_nodummy.spice")
    dst.write_text("\n".join(out) + "\n")
    return dst, removed


class AmpFlow(Flow):
    """The shared flow; LVS compares the extracted netlist without the supply-tied dummies."""

    def run_lvs(self, gds, schematic=None, work=None, timeout=900, exact=None):
        from cpelab.signoff import lvs
        from .placement import dummies
        gds = Path(gds).resolve()
        work = Path(work or gds.parent / "lvs")
        sch = schematic or self.schematic_netlist()
        lay_sp = lvs.extract(gds, self.TOP, work, timeout, self.cell.kit)
        try:
            clean, removed = strip_dummies(lay_sp, self.TOP, dummies())
        except self.FlowError as e:       # counted as an LVS failure, with the reason
            return {"pass": False, "lines": [str(e)], "devices": [str(e)], "report": lay_sp,
                    "dummies": None}
        r = lvs.netgen_lvs(clean, Path(sch).resolve(), self.TOP, work, tuple(self.cell.devices), timeout,
                           self.cell.lvs_exact if exact is None else exact, self.cell.kit)
        r["dummies"] = removed
        return r


# ----------------------------------------------------------------------------------------------
# planted faults (tests/test_amp_layout_*.py): each writes a faulty COPY; the reference is untouched
# ----------------------------------------------------------------------------------------------

def _load(src):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(src))
    return ly, ly.cell(TOP)


def _pin_column(ly, top, pin):
    """The met2 spine column that ends in pin `pin`'s label."""
    import klayout.db as db
    lbl = [t for t in top.shapes(ly.layer(*LAY["m2_lbl"])).each() if t.is_text() and t.text.string == pin]
    if not lbl:
        raise RuntimeError(f"no label {pin}")
    x = lbl[0].text.trans.disp.x
    cols = [s for s in top.shapes(ly.layer(*LAY["met2"])).each()
            if s.bbox().left < x < s.bbox().right and s.bbox().height() > 20000]
    return max(cols, key=lambda s: s.bbox().height())


def fault_missized_gain_resistor(src, dst, unit: str = "RG1_1", factor: float = 2.0):
    """Gain resistor unit `unit` drawn `factor` x longer (layout only): rebuilt with that one cell
    regenerated; the other cells reused from the reference build's devices/.  Factor 2 on one unit
    of one of the nine Rg strings raises Rg by 3.8 % and lowers the gain to about 96.3: it must
    fail LVS (L property) and the post-layout gain row."""
    from .placement import build, units
    l = float(units()[unit].params["l"]) * factor
    return build(Path(dst), override={unit: {"l": f"{l:.2f}"}}, reuse=Path(src).parent / "devices")


def fault_open_input(src, dst, pin: str = "INP", gap: int = 2000):
    """Open in the input route: a `gap` nm piece cut out of the INP spine column just above its
    highest track (the pin then reaches nothing)."""
    import klayout.db as db
    ly, top = _load(src)
    col = _pin_column(ly, top, pin)
    b = col.bbox()
    vias = [v.bbox() for v in top.shapes(ly.layer(*LAY["via2"])).each() if b.contains(v.bbox().center())]
    if not vias:
        raise RuntimeError(f"{pin}: its column has no via2")
    y0 = max(v.top for v in vias) + 500             # just above the net's highest track
    y1 = y0 + gap
    top.shapes(ly.layer(*LAY["met2"])).erase(col)
    m2 = ly.layer(*LAY["met2"])
    top.shapes(m2).insert(db.Box(b.left, b.bottom, b.right, y0))
    top.shapes(m2).insert(db.Box(b.left, y1, b.right, b.top))
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return Path(dst)


def fault_spacing(src, dst, pin: str = "AVSS", gap: int = 100):
    """Spacing cut: the AVSS spine column widened until 0.10 um of met2 separates it from its right
    neighbour (met2 spacing 0.14 um)."""
    import klayout.db as db
    ly, top = _load(src)
    col = _pin_column(ly, top, pin)
    b = col.bbox()
    m2 = ly.layer(*LAY["met2"])
    nb = min((s.bbox() for s in top.shapes(m2).each() if s.bbox().left > b.right
              and s.bbox().bottom < b.top and s.bbox().top > b.bottom), key=lambda x: x.left)
    top.shapes(m2).insert(db.Box(b.right, max(b.bottom, nb.bottom), nb.left - gap, min(b.top, nb.top)))
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return Path(dst)


def fault_guard_cut(src, dst, length: int = 5000):
    """A `length` nm piece cut out of the p-tap guard ring (bottom side, every layer of the ring)."""
    import klayout.db as db
    ly, top = _load(src)
    ptap = db.Region(top.shapes(ly.layer(*LAY["tap"]))) & db.Region(top.shapes(ly.layer(*LAY["psdm"])))
    bb = ptap.bbox()
    xc = bb.center().x // 5 * 5
    cut = db.Region(db.Box(xc - length // 2, bb.bottom - 500, xc + length // 2, bb.bottom + 1300))
    for name in ("tap", "psdm", "li", "licon", "mcon", "met1"):
        li = ly.layer(*LAY[name])
        r = db.Region(top.shapes(li))
        if (r & cut).is_empty():
            continue
        top.shapes(li).clear()
        top.shapes(li).insert(r - cut)
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return Path(dst)


FAULTS = {"missized_rg": fault_missized_gain_resistor, "open_input": fault_open_input,
          "spacing": fault_spacing, "guard_cut": fault_guard_cut}


CELL = Cell(top=TOP, pins=PINS, out=OUT, build=_build, schematic=schematic_netlist, devices=KIT_DEVICES,
            structure=STRUCTURE, layers=dict(LAY), lvs_exact=False, rc_skip_nets=("AVDD", "AVSS"),
            faults=FAULTS)
FLOW = AmpFlow(CELL)


def main(argv=None) -> int:
    """The shared sign-off CLI on this block (python -m cpelab.signoff amplifier ... does the same)."""
    from cpelab.signoff.flow import main as flow_main
    argv = list(sys.argv[1:] if argv is None else argv)
    return flow_main(["amplifier"] + argv)


if __name__ == "__main__":
    raise SystemExit(main())
