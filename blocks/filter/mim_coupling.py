"""Test structures (issue 13): what Magic's sky130A extraction reports for cap_mim_m3_1 units whose top
plate is reached by met4, against the MIM device value and the real met4-over-met3 overlap outside capm.

Structures (the kit generator's unit, 28.72 x 28.72 um, at the generator's array pitch):
    full1   1 unit, the generator's own met4 plate covering the capm
    strap1  1 unit, met4 only as a narrow strap (STRAP_W) over one column of via3 (the rest of via3 removed)
    full22  2 x 2 units, per column the met4 plate run across the gap to the next unit (the filter's
            phase-C routing: a met4 sheet over the whole column)
    strap22 2 x 2 units, narrow straps per column, joined across the gap by the strap
Top plates: net A (label on met4), bottom plates: net B (label on the met4 strip of the generator).
Each is extracted C-only by the project's flow (cpelab.signoff.pex.run_pex) and the netlist's
A-B / A-GND / B-GND capacitances are summed.

    python -m blocks.filter.mim_coupling      (prints one line per structure; build/filter/mimtest/)

`met4_cover(gds, top)` is the layout check that follows from it (tests/test_filter_mim_coupling.py).
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db

from cpelab.signoff import gencell, pex
from cpelab.spice import BUILD

from .design import C1_UNIT_SIDE

WORK = BUILD / "filter" / "mimtest"
PITCH = (31.78, 30.32)
STRAP_W = 2.0       # um, top-plate strap width (>= 2 via3 columns with their met4 enclosure)
L = dict(met3=(70, 20), via3=(70, 44), met4=(71, 20), capm=(89, 44), m4lbl=(71, 5), m4pin=(71, 16))


def unit_gds(work: Path = WORK) -> Path:
    dev = work / "dev"
    if not (dev / "u.gds").is_file():
        try:
            gencell.generate({"u": ("sky130_fd_pr__cap_mim_m3_1", {"w": f"{C1_UNIT_SIDE:.2f}",
                                                                  "l": f"{C1_UNIT_SIDE:.2f}"})}, dev)
        except gencell.FlowError:
            # the generator's log has no "Device bounding box" line for a MIM; the GDS is what counts
            if not (dev / "u.gds").is_file():
                raise
    return dev / "u.gds"


def strap_unit(ly: db.Layout, src: db.Cell, name: str, strap_w: float) -> db.Cell:
    """Flat copy of the unit with its met4 plate replaced by a vertical strap of strap_w through the
    plate's centre; via3 on capm kept only under the strap (met4 encloses every via3)."""
    c = ly.create_cell(name)
    li = {k: ly.layer(*v) for k, v in L.items()}
    for k in ("met3", "capm"):
        c.shapes(li[k]).insert(db.Region(src.begin_shapes_rec(li[k])))
    m4 = sorted(db.Region(src.begin_shapes_rec(li["met4"])).merged().each(), key=lambda p: p.bbox().width())
    strip, plate = m4[0].bbox(), m4[-1].bbox()
    cx = plate.center().x
    hw = int(strap_w * 500)
    strap = db.Box(cx - hw, plate.bottom, cx + hw, plate.top)
    c.shapes(li["met4"]).insert(strip)
    c.shapes(li["met4"]).insert(strap)
    vias = db.Region(src.begin_shapes_rec(li["via3"]))
    inner = db.Region(db.Box(strap.left + 65, strap.bottom + 65, strap.right - 65, strap.top - 65))
    c.shapes(li["via3"]).insert(vias.inside(inner) + vias.inside(db.Region(strip)))
    return c


def structure(kind: str, n: int, work: Path = WORK, strap_w: float = STRAP_W) -> tuple[Path, dict]:
    """GDS of an n x n array of kind 'full' or 'strap'; returns (gds, geometry figures in um^2)."""
    ly = db.Layout()
    ly.dbu = 0.001
    ly.read(str(unit_gds(work)))
    src = ly.cell("u")
    li = {k: ly.layer(*v) for k, v in L.items()}
    unit = src if kind == "full" else strap_unit(ly, src, "u_strap", strap_w)
    top = ly.create_cell(f"{kind}{n}")
    m4 = sorted(db.Region(unit.begin_shapes_rec(li["met4"])).merged().each(), key=lambda p: p.bbox().width())
    strip, plate = m4[0].bbox(), m4[-1].bbox()
    p = (int(PITCH[0] * 1000), int(PITCH[1] * 1000))
    for i in range(n):
        for j in range(n):
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(i * p[0], j * p[1])))
        # join the column: the top-plate met4 (plate or strap) and the bottom-plate strip run across the gaps
        top.shapes(li["met4"]).insert(db.Box(plate.left + i * p[0], plate.bottom, plate.right + i * p[0],
                                             plate.top + (n - 1) * p[1]))
        top.shapes(li["met4"]).insert(db.Box(strip.left + i * p[0], strip.bottom, strip.right + i * p[0],
                                             strip.top + (n - 1) * p[1]))
    if n > 1:
        # rows joined: a met4 bar above the array for A, one below for B (as the filter's bars)
        ytop = plate.top + (n - 1) * p[1]
        x1 = strip.right + (n - 1) * p[0]
        top.shapes(li["met4"]).insert(db.Box(plate.left, ytop, x1, ytop + 2000))
        top.shapes(li["met4"]).insert(db.Box(strip.left, strip.top + (n - 1) * p[1] + 1500, x1,
                                             strip.top + (n - 1) * p[1] + 3500))
        # the plate run must not touch the B bar: the B bar sits above the A bar's gap; keep it simple:
        # B strips extended up to their own bar over the A bar would short, so route B down instead
        top.shapes(li["met4"]).clear()
        for i in range(n):
            top.shapes(li["met4"]).insert(db.Box(plate.left + i * p[0], plate.bottom, plate.right + i * p[0],
                                                 ytop + 3500))
            top.shapes(li["met4"]).insert(db.Box(strip.left + i * p[0], strip.bottom - 3500, strip.right + i * p[0],
                                                 strip.top + (n - 1) * p[1]))
        top.shapes(li["met4"]).insert(db.Box(plate.left, ytop + 1500, x1, ytop + 3500))
        top.shapes(li["met4"]).insert(db.Box(plate.left, strip.bottom - 3500, x1, strip.bottom - 1500))
    # labels: A on the top-plate met4, B on the strip
    for k in ("m4lbl", "m4pin"):
        top.shapes(li[k]).insert(db.Text("A", db.Trans(plate.center().x, plate.center().y)))
        top.shapes(li[k]).insert(db.Text("B", db.Trans(strip.center().x, strip.center().y)))
    gds = work / f"{kind}{n}.gds"
    ly.write(str(gds))
    # geometry (flat): met4 of A over met3 of B, inside and outside capm
    flat = {k: db.Region(top.begin_shapes_rec(li[k])).merged() for k in ("met3", "met4", "capm")}
    a_m4 = flat["met4"].interacting(flat["capm"])    # the top-plate net A (the B strip lies off capm)
    a_m4 = a_m4.merged()
    ov = a_m4 & flat["met3"]
    um2 = lambda r: r.area() * 1e-6
    geo = {"capm_um2": um2(flat["capm"]), "A_met4_um2": um2(a_m4), "ov_in_capm_um2": um2(ov & flat["capm"]),
           "ov_out_capm_um2": um2(ov - flat["capm"])}
    return gds, geo


def caps(netlist: Path) -> dict:
    """Sum of the netlist's capacitors per unordered node pair, MIM devices (X... cap_mim) apart (F / um)."""
    out, mim = {}, []
    for ln in netlist.read_text().splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0].upper().startswith("C") and len(t) >= 4:
            v = t[3].lower()
            m = re.match(r"([0-9.eE+-]+)([a-z]*)", v)
            val = float(m.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[m.group(2)[:1]]
            key = "-".join(sorted((t[1].split(".")[-1], t[2].split(".")[-1])))
            out[key] = out.get(key, 0.0) + val
        elif t[0].upper().startswith("X") and "cap_mim" in ln:
            w = float(re.search(r"\bw=([0-9.]+)", ln).group(1))
            l_ = float(re.search(r"\bl=([0-9.]+)", ln).group(1))
            mim.append((w, l_))
    out["mim"] = mim
    return out


def measure(work: Path = WORK, log=print) -> list[dict]:
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    rows = []
    for kind, n in (("full", 1), ("strap", 1), ("full", 2), ("strap", 2)):
        gds, geo = structure(kind, n, work)
        net = pex.run_pex(gds, f"{kind}{n}", ("A", "B"), "c", work / f"pex_{kind}{n}", timeout=600)
        c = caps(net)
        rows.append({"structure": f"{kind}{n}", **geo, "mim": c.pop("mim"), **c})
        log(rows[-1])
    return rows


if __name__ == "__main__":
    measure()


MAX_COVER = 0.10     # met4 over capm / capm area allowed on C1 (the 2 um strap gives 0.069 per unit)


def met4_cover(gds: Path, top: str) -> float:
    """Fraction of the capm (MIM top plate) area of `top` that met4 covers (flattened)."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    if c is None:
        raise RuntimeError(f"{gds}: no cell {top}")
    reg = lambda k: db.Region(c.begin_shapes_rec(ly.layer(*L[k]))).merged()
    capm = reg("capm")
    if capm.is_empty():
        raise RuntimeError(f"{gds}: {top} has no capm (no MIM)")
    return (reg("met4") & capm).area() / capm.area()
