"""The self-test core for the shared sign-off flow: CELL (cpelab.signoff.Cell), FLOW, planted faults.

    python -m cpelab.signoff selftest {build,drc,lvs,structure,connect,signoff} [--gds FILE]

DRC: Magic drc(full) and the kit's KLayout deck (feol, beol, offgrid) on the whole top, hierarchy as
built (the blocks' cells instanced).

LVS (CoreFlow.run_lvs):
  1. `lvs_gds`: a copy of the top in which every instance is flattened into the top except the kit's
     hd standard cells (compared at their own level, as the clock cell does), and every label of
     the flattened blocks is removed: the nets are named by the core's pins only (a block's pin
     label is not a port of the core);
  2. Magic extraction keeping the hd cells as subcircuits (flow/magic/extract_hier.tcl);
  3. the amplifier's supply-tied dummies set aside exactly as the amplifier's own sign-off does
     (blocks.amplifier.signoff.strip_dummies: every terminal on AVDD or AVSS, exactly the count
     the amplifier's layout draws, else LVS fails);
  4. netgen with the kit's set-up against `lvs_netlist()`: the core's xschem netlist (LVS form)
     after the blocks' own LVS netlists (element and amplifier from their sizing, the clock cell's
     with the divider's hd netlist and the kit's hd SPICE); netgen flattens the blocks' subcircuits
     that have no layout counterpart;
  5. our device comparison through the subcircuits (Cell.lvs_flat): per model and L the totals
     W x m (FETs) and L x m (resistors), and the count of every hd cell; not the count per finger
     size (lvs_exact=False), because the amplifier's schematic draws each FET as one device that its
     layout splits into fingers (see blocks/amplifier/signoff.py).  `exact_counts` adds what the
     totals cannot see: the core's extracted device count per (model, W per finger, L) equals the
     sum of the three blocks' own extracted cells plus RREF -- the core neither loses nor adds a
     finger against the signed-off cells.
"""
from __future__ import annotations

import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

from cpelab.signoff import Cell, Flow
from cpelab.signoff.tools import FlowError

from .layout import L, OUT, PINS, TOP, build

HD = "sky130_fd_sc_hd__"
RREF_MODEL = "sky130_fd_pr__res_xhigh_po_0p35"


def _devices() -> tuple:
    from blocks.amplifier.signoff import KIT_DEVICES as A
    from blocks.clocks.clockcell import CELL as C
    from blocks.element.block import KIT_DEVICES as E
    return tuple(dict.fromkeys(E + A + tuple(C.devices)))


def _structure() -> tuple:
    """Each block's own structure rules on its instanced cell, plus RREF's ring."""
    from blocks.amplifier.signoff import STRUCTURE as A
    from blocks.clocks.clockcell import STRUCTURE as C
    from blocks.element.block import STRUCTURE as E
    return (("in_cell", {"cell": "cpe_element", "rules": E, "label": "element"}),
            ("in_cell", {"cell": "chopper_ia", "rules": A, "label": "amplifier"}),
            ("in_cell", {"cell": "chop_clk", "rules": C[:1], "label": "clock cell"}),
            ("in_cell", {"cell": "dev_RREF", "rules": (("ring", {"ring": ("tap", "psdm"), "content": ("poly",),
                                                                 "label": "p-tap guard ring of RREF"}),),
                         "label": "RREF"}))


def element_lvs(source: str = "sizing") -> tuple[Path, dict]:
    """The element's LVS netlist without its RET-tied dummies, and {model: count removed}.  In the
    core RET is AVSS, so the element's resistor dummies (both ends and body on RET) become devices
    with every terminal on AVSS: the layout side loses them with the amplifier's supply-tied dummies
    (strip_dummies), so the schematic side drops them too -- and the count removed must match."""
    from blocks.element.netlists import schematic_netlist as elem_sch
    src = elem_sch(source)
    out, removed, inside = [], {}, False
    for ln in src.read_text().replace("\n+", " ").splitlines():
        low = ln.strip().lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == "cpe_element"
        elif low.startswith(".ends"):
            inside = False
        toks = ln.split()
        if inside and toks and toks[0][0] in "Xx":
            k = next((i for i, t in enumerate(toks) if t.lower().startswith("sky130_fd_pr__")), None)
            if k and set(toks[1:k]) == {"RET"}:
                removed[toks[k].lower()] = removed.get(toks[k].lower(), 0) + 1
                continue
        out.append(ln)
    dst = OUT / "cpe_element_lvs_nodummy.spice"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(out) + "\n")
    return dst, removed


def expected_dummies() -> dict:
    """{model: count} of the devices the core's LVS sets aside: the amplifier's dummies and the
    element's RET-tied dummies (every terminal on AVSS in the core)."""
    from blocks.amplifier.placement import dummies
    out = dict(dummies())
    for m, n in element_lvs()[1].items():
        out[m] = out.get(m, 0) + n
    return out


def lvs_netlist(source: str = "sizing") -> Path:
    """The core's LVS netlist after the blocks' own (one file; hd cells through the kit's SPICE)."""
    from cpelab import netlist as xs
    from blocks.amplifier.signoff import schematic_netlist as amp_sch
    from blocks.clocks.clockcell import lvs_netlist as clk_sch
    from . import schematic
    schematic.write()
    core = xs.cached_netlist(schematic.HERE / f"{TOP}.sch", OUT.parent / "netlist_lvs", True)
    parts = [element_lvs(source)[0], amp_sch(source), clk_sch()]
    text = "\n".join(f"* ---- {p}\n" + p.read_text() for p in parts)
    out = OUT / "selftest_core_lvs.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + f"\n* ---- {core}\n" + core.read_text())
    return out


def _flatten(ly, keep=lambda name: name.startswith(HD), drop: tuple = (), keep_labels: tuple = ()) -> None:
    """In place: the top's instances of cells named in `drop` deleted, every other instance
    flattened into the top except cells `keep(name)` (the hd cells), and the labels of everything
    flattened removed (the top's own labels stay): nets are named by the top's pins only."""
    top = ly.cell(TOP)
    texts = {li: [db.Text(t.text) for t in top.shapes(li).each() if t.is_text()] for li in ly.layer_indexes()}
    for inst in list(top.each_inst()):
        if ly.cell(inst.cell_index).name in drop:
            inst.delete()
    for c in ly.each_cell():
        if c.cell_index() == top.cell_index() or keep(c.name):
            continue
        for li in ly.layer_indexes():
            sh = c.shapes(li)
            for t in [t for t in sh.each() if t.is_text() and t.text.string not in keep_labels]:
                sh.erase(t)
    changed = True
    while changed:
        changed = False
        for inst in list(top.each_inst()):
            if not keep(ly.cell(inst.cell_index).name):
                inst.flatten(1)
                changed = True
    for li in ly.layer_indexes():
        sh = top.shapes(li)
        for t in [t for t in sh.each() if t.is_text() and t.text.string not in keep_labels]:
            sh.erase(t)
        for t in texts[li]:
            sh.insert(t)
    ly.cleanup()


def lvs_gds(src: Path, dst: Path) -> Path:
    """The LVS view: flattened except the hd cells, labels of the blocks removed."""
    ly = db.Layout()
    ly.read(str(src))
    _flatten(ly)
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return Path(dst)


# the PEX view: the clock cell cut out, its four phase outputs become ports CK_* (the bench drives
# them with the clock block's model or with ideal clocks); DVDD, DVSS, MCLK, RSTB stay ports (their
# wires end at the cut: a bench ties them, or connects the clock model to them; left floating they
# would make the matrix singular)
# INP is a port of the PEX view only: the benches read V(INP) as a probe (the amplifier's own input
# offset apart from the element's DC gate current through RREF; the error budget of the self-test)
PEX_PINS = PINS + ("CK_PH1", "CK_PH1B", "CK_PH2", "CK_PH2B", "INP")


def pex_gds(src: Path, dst: Path) -> Path:
    """The PEX view of a built core: the wiring to the clock cell ends in met2 pins CK_PH1 ...
    at the clock cell's output tracks (where the core's via1 lands), the cell itself removed."""
    return _pex_view(src, dst, keep_shifters=False)


# the PEX view with the clock path: the clock cell stays (its two level shifters, their wiring to the
# amplifier, the guard rings and wells, all extracted); only the hd divider inside it is cut out, and
# its two outputs become ports DIV_PH1 / DIV_PH2 at the divider's met3 pins, where the bench connects
# the divider's validated replay (blocks.clocks.fastmodel).  CK_* stay as probe ports on the phase
# tracks at the clock cell's exits (the clock-path rows read edges and non-overlap there).
PEX_PINS_CLK = PINS + ("DIV_PH1", "DIV_PH2", "CK_PH1", "CK_PH1B", "CK_PH2", "CK_PH2B", "INP")
DIVIDER = "chop_div"


def pex_gds_clk(src: Path, dst: Path) -> Path:
    """The PEX view with the clock cell's shifters (PEX_PINS_CLK): the divider's instance deleted
    from the clock cell, met3 pins DIV_PH1 / DIV_PH2 at its PH1/PH2 pins, CK_* probe pins."""
    return _pex_view(src, dst, keep_shifters=True)


def _cut_divider(ly, top, tc, ccell, src) -> None:
    """In place: the divider (and its hd cells) out of the clock cell, pins DIV_PH1/DIV_PH2 at its
    PH1/PH2 pins, and its deep n-well removed (without the hd tap cells the isolated p-well in it
    would be a floating node: Magic's w_... p-well net, ngspice: singular matrix)."""
    from blocks.clocks.clockcell import _pins_of
    div = [i for i in ccell.each_inst() if ly.cell(i.cell_index).name == DIVIDER]
    if len(div) != 1:
        raise FlowError(f"{src}: {len(div)} instances of {DIVIDER} in chop_clk (expected 1)")
    td = div[0].trans
    dpin = _pins_of(ly, ly.cell(div[0].cell_index))
    if not {"P1L", "P2L"} <= set(dpin):
        raise FlowError(f"{src}: the divider's pins P1L/P2L not found (have {sorted(dpin)})")
    dci = div[0].cell_index
    div[0].delete()
    ly.delete_cell_rec(dci)               # the divider and its hd cells (used nowhere else)
    dnw = ccell.shapes(ly.layer(*L["dnwell"]))
    if dnw.size() != 1:
        raise FlowError(f"{src}: {dnw.size()} deep n-well shapes in chop_clk (expected the divider's one)")
    dnw.clear()
    for net, pin in (("DIV_PH1", "P1L"), ("DIV_PH2", "P2L")):
        c = tc * td * dpin[pin].center()
        top.shapes(ly.layer(*L["m3_pin"])).insert(db.Box(c.x - 200, c.y - 200, c.x + 200, c.y + 200))
        top.shapes(ly.layer(*L["m3_lbl"])).insert(db.Text(net, db.Trans(c.x, c.y)))


def _pex_view(src: Path, dst: Path, keep_shifters: bool) -> Path:
    from .layout import _clock_exits
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(TOP)
    clk = [i for i in top.each_inst() if ly.cell(i.cell_index).name == "chop_clk"]
    if len(clk) != 1:
        raise FlowError(f"{src}: {len(clk)} instances of chop_clk in {TOP} (expected 1)")
    tc = clk[0].trans
    ccell = ly.cell("chop_clk")
    ex = _clock_exits(ly, ccell)
    if keep_shifters:
        _cut_divider(ly, top, tc, ccell, src)
    for net in ("PH1", "PH1B", "PH2", "PH2B"):
        p = tc * db.Point(*ex[net])
        top.shapes(ly.layer(*L["m2_pin"])).insert(db.Box(p.x - 185, p.y - 185, p.x + 185, p.y + 185))
        top.shapes(ly.layer(*L["m2_lbl"])).insert(db.Text(f"CK_{net}", db.Trans(p.x, p.y)))
    b = _inp_track(ly, top).bbox()
    c = db.Point((b.left + b.right) // 2 // 10 * 10, b.center().y)
    top.shapes(ly.layer(*L["m3_pin"])).insert(db.Box(c.x - 250, b.bottom, c.x + 250, b.top))
    top.shapes(ly.layer(*L["m3_lbl"])).insert(db.Text("INP", db.Trans(c.x, c.y)))
    # the element's internal PW label stays a (plain) net name: the R+C pass leaves that plane unmeshed
    _flatten(ly, keep=lambda name: False, drop=() if keep_shifters else ("chop_clk",), keep_labels=("PW",))
    left = [c.name for c in ly.each_cell() if c.name.startswith(HD)]
    if keep_shifters and left:
        raise FlowError(f"{src}: hd cells left in the PEX view after the divider was cut out: {left[:3]}")
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return Path(dst)


class CoreFlow(Flow):
    """The shared flow; LVS as the module docstring says.  The cell's device list and structure
    rules (the blocks' own) are filled on first use."""

    def check_structure(self, gds):
        _late()
        return super().check_structure(gds)

    def record(self, gds, lvs_result=None, schematic=None, work=None, area_limit_mm2=None):
        _late()
        return super().record(gds, lvs_result, schematic, work, area_limit_mm2)

    def run_pex(self, gds, mode="c", work=None, timeout=1800, view="cut"):
        """PEX of the core: view 'cut' (pex_gds, the clock cell cut out: pins PEX_PINS) or 'clk'
        (pex_gds_clk, the clock cell's shifters extracted, the divider cut out: PEX_PINS_CLK)."""
        from cpelab.signoff import pex
        gds = Path(gds).resolve()
        work = Path(work or gds.parent / f"pex_{mode}{'' if view == 'cut' else '_' + view}")
        if view == "cut":
            v, pins = pex_gds(gds, work / f"{TOP}_pexview.gds"), PEX_PINS
        elif view == "clk":
            v, pins = pex_gds_clk(gds, work / f"{TOP}_pexview_clk.gds"), PEX_PINS_CLK
        else:
            raise ValueError(f"PEX view {view!r}: 'cut' or 'clk'")
        return pex.run_pex(v, TOP, pins, mode, work, timeout, tuple(self.cell.rc_skip_nets), self.cell.kit)

    def run_lvs(self, gds, schematic=None, work=None, timeout=900, exact=None):
        _late()
        from blocks.amplifier.placement import dummies
        from blocks.amplifier.signoff import strip_dummies
        from cpelab.signoff import lvs
        gds = Path(gds).resolve()
        work = Path(work or gds.parent / "lvs")
        sch = Path(schematic or self.schematic_netlist()).resolve()
        flat = lvs_gds(gds, work / f"{TOP}_lvs.gds")
        lay_sp = lvs.extract(flat, TOP, work, timeout, self.cell.kit, "extract_hier.tcl")
        try:
            clean, removed = strip_dummies(lay_sp, TOP, expected_dummies())
        except FlowError as e:
            return {"pass": False, "lines": [str(e)], "devices": [str(e)], "report": lay_sp,
                    "layout_netlist": lay_sp, "dummies": None}
        r = lvs.netgen_lvs(clean, sch, TOP, work, tuple(self.cell.devices), timeout,
                           self.cell.lvs_exact if exact is None else exact, self.cell.kit, True)
        r["dummies"] = removed
        _LAST_LVS[str(gds)] = clean
        return r


_LAST_LVS: dict = {}      # GDS -> its extracted LVS netlist without dummies (CoreFlow.run_lvs)


def _subcell_gds(src: Path, cell: str, dst: Path) -> Path:
    """The cell `cell` of a built core (with its hierarchy) alone in a GDS."""
    ly = db.Layout()
    ly.read(str(src))
    c = ly.cell(cell)
    if c is None:
        raise FlowError(f"{src}: no cell {cell}")
    out = db.Layout()
    out.dbu = ly.dbu
    out.create_cell(cell).copy_tree(c)
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    out.write(str(dst))
    return Path(dst)


def exact_counts(gds: Path, lay_sp: Path | None = None, work: Path | None = None) -> list[str]:
    """What LVS's totals cannot see: the core's extracted devices per (model, W per finger, L) --
    and every hd cell's count -- equal those of the element's and the clock cell's schematics
    (their own sign-off compares them exactly), the amplifier cell's own extraction (dummies set
    aside; its schematic draws unsplit FETs) and RREF.  [] = equal; else one line per difference."""
    from blocks.amplifier.placement import dummies
    from blocks.amplifier.signoff import strip_dummies
    from blocks.clocks.clockcell import lvs_netlist as clk_sch
    from cpelab.signoff import lvs
    from .layout import RREF_L
    _late()
    gds = Path(gds).resolve()
    work = Path(work or gds.parent / "exact_counts")
    models = tuple(CELL.devices)
    lay_sp = lay_sp or _LAST_LVS.get(str(gds))
    if lay_sp is None:
        v = lvs_gds(gds, work / f"{TOP}_lvs.gds")
        lay_sp, _ = strip_dummies(lvs.extract(v, TOP, work / "core", 900, CELL.kit, "extract_hier.tcl"), TOP,
                                  expected_dummies())
    amp = _subcell_gds(gds, "chopper_ia", work / "amp" / "chopper_ia.gds")
    amp_sp, _ = strip_dummies(lvs.extract(amp, "chopper_ia", work / "amp", 900, CELL.kit), "chopper_ia", dummies())
    want = Counter()
    for path, top, flat in ((element_lvs()[0], "cpe_element", False), (clk_sch(), "chop_clk", True),
                            (amp_sp, "chopper_ia", False)):
        for m, e in lvs.summarize(lvs.device_table(path, top, models, flat)).items():
            for k, n in e["sizes"].items():
                want[(m, k)] += n
    want[(RREF_MODEL, (None, round(RREF_L, 2)))] += 1
    got = Counter()
    for m, e in lvs.summarize(lvs.device_table(lay_sp, TOP, models)).items():
        for k, n in e["sizes"].items():
            got[(m, k)] += n
    probs = []
    for key in sorted(set(want) | set(got), key=str):
        if want[key] != got[key]:
            (m, (w, l)) = key
            probs.append(f"{m} {'' if w is None else f'W={w:g} '}L={l:g}: {got[key]} in the core, "
                         f"{want[key]} in the blocks + RREF")
    return probs


def _klayout_all_decks(gds, work=None) -> int:
    """The kit's KLayout deck with feol, beol and offgrid on, in ONE KLayout process (the record's
    Magic DRC and LVS run beside it: three tools at a time, not five)."""
    from cpelab.signoff import drc
    return drc.klayout_drc(gds, TOP, work, 1800, ("feol", "beol", "offgrid"))


CELL = Cell(top=TOP, pins=PINS, out=OUT, build=build, schematic=lvs_netlist, devices=(), layers=dict(L),
            lvs_exact=False, lvs_flat=True, lvs_extract="extract_hier.tcl", rc_skip_nets=("AVDD", "AVSS", "DVDD", "DVSS", "PW", "VB", "DNW"),
            pins_reach={"AVSS": ("ptap", "substrate"), "DNW": ("ntap", "dnwell")}, area_row="selftest_area",
            klayout_drc=_klayout_all_decks,
            extra_checks=(("exact device counts (core = blocks' cells + RREF, per model, W per finger, L)",
                           lambda gds: exact_counts(gds)),))
FLOW = CoreFlow(CELL)


def _late():
    """Fields that import the other blocks (done on first use, not at import of this module)."""
    if not CELL.devices:
        CELL.devices = _devices()
        CELL.structure = _structure()


def main(argv=None) -> int:
    from cpelab.signoff.flow import main as flow_main
    argv = list(sys.argv[1:] if argv is None else argv)
    return flow_main(["selftest"] + argv)


if __name__ == "__main__":
    raise SystemExit(main())


# ----------------------------------------------------------------------------------------------
# planted faults (tests/test_selftest_*.py): each writes a faulty COPY of a built core
# ----------------------------------------------------------------------------------------------

def _load(src):
    ly = db.Layout()
    ly.read(str(src))
    return ly, ly.cell(TOP)


def _write(ly, dst) -> Path:
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return Path(dst)


def _top_pin(ly, top, name, lbl="m2_lbl"):
    t = [s for s in top.shapes(ly.layer(*L[lbl])).each() if s.is_text() and s.text.string == name]
    if not t:
        raise RuntimeError(f"no {lbl} label {name} in {TOP}")
    return t[0].text.trans.disp


def fault_supply_short(src, dst):
    """AVDD shorted to DVDD: a met4 strap 3 um below the top edge from the AVDD pin column (via2 +
    via3 on it) to the DVDD met4 column."""
    ly, top = _load(src)
    a, dv = _top_pin(ly, top, "AVDD"), _top_pin(ly, top, "DVDD", "m4_lbl")
    y = a.y - 3000
    for name, half in (("met2", 185), ("via2", 100), ("met3", 250), ("via3", 100), ("met4", 250)):
        top.shapes(ly.layer(*L[name])).insert(db.Box(a.x - half, y - half, a.x + half, y + half))
    top.shapes(ly.layer(*L["met4"])).insert(db.Box(a.x - 300, y - 300, dv.x + 300, y + 300))
    return _write(ly, dst)


def _inp_track(ly, top):
    from .layout import Y_INP
    m3 = [s for s in top.shapes(ly.layer(*L["met3"])).each()
          if s.bbox().bottom < Y_INP < s.bbox().top and s.bbox().width() > 20000]
    if len(m3) != 1:
        raise RuntimeError(f"the INP met3 track at y = {Y_INP} nm: {len(m3)} candidates")
    return m3[0]


def fault_open_input(src, dst, gap: int = 2000):
    """Open in the amplifier's input route: a `gap` nm piece cut out of the INP met3 track 24 um
    left of the amplifier's INP pin (between the element's IN and the amplifier)."""
    ly, top = _load(src)
    s = _inp_track(ly, top)
    b = s.bbox()
    x = b.right - 24000
    top.shapes(ly.layer(*L["met3"])).erase(s)
    top.shapes(ly.layer(*L["met3"])).insert(db.Box(b.left, b.bottom, x, b.top))
    top.shapes(ly.layer(*L["met3"])).insert(db.Box(x + gap, b.bottom, b.right, b.top))
    return _write(ly, dst)


def fault_spacing(src, dst, gap: int = 150):
    """Spacing cut: a met3 piece 0.15 um above the INP track (met3 spacing 0.3 um)."""
    ly, top = _load(src)
    b = _inp_track(ly, top).bbox()
    x = b.right - 24000
    top.shapes(ly.layer(*L["met3"])).insert(db.Box(x, b.top + gap, x + 3000, b.top + gap + 500))
    return _write(ly, dst)


def fault_guard_cut(src, dst):
    """The amplifier's p-tap guard ring cut inside the core (the amplifier's own planted fault on
    its instanced cell): the core's structure check (each block's rules on its cell) must fail."""
    from blocks.amplifier.signoff import fault_guard_cut as amp_cut
    return amp_cut(src, dst)


def fault_swap_demod(src, dst):
    """Two clock wires swapped in the layout: the core rebuilt (from the same block cells as `src`)
    with the amplifier's PHD1 and PHD2 columns each on the other's track: the demodulator runs in
    antiphase to the input chopper."""
    from .layout import build
    cells = Path(src).parent / "cells"
    c = {"element": cells / "element/cpe_element.gds", "amplifier": cells / "amplifier/chopper_ia.gds",
         "clocks": cells / "clocks/chop_clk.gds", "rref": cells / "rref/dev_RREF.gds"}
    if not all(p.is_file() for p in c.values()):
        raise FlowError(f"{cells}: the reference build's block cells are missing")
    return build(Path(dst), fault="swap_demod", cells=c)


FAULTS = {"supply_short": fault_supply_short, "open_input": fault_open_input, "spacing": fault_spacing,
          "guard_cut": fault_guard_cut, "swap_demod": fault_swap_demod}
CELL.faults.update(FAULTS)
