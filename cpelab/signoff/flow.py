"""The sign-off flow for any cell: build, DRC (Magic drc(full) + KLayout kit deck), LVS (Magic
extraction + netgen + device counts and sizes), PEX (C-only, R+C), structure rules.

A block describes its cell once (cpelab.signoff.cell.Cell); `Flow(cell)` binds every step to it:

    flow.build_layout()                  -> GDS in cell.out (+ layout_info from the builder, if any)
    flow.build_into(out_gds)             -> GDS at out_gds
    flow.run_drc_magic(gds, work=None)   -> int   flow/magic/drc.tcl
    flow.run_drc_klayout(gds, work=None) -> int   kit deck sky130A_mr.drc, feol/beol/offgrid
    flow.run_lvs(gds, sch=None, work=None, exact=None) -> dict  flow/magic/extract.tcl + flow/netgen/lvs.tcl
    flow.run_pex(gds, mode='c'|'rc', work=None) -> Path  flow/magic/pex.tcl
    flow.extract_for_bench(gds, mode, work) -> Extracted (pins restored for a bench)
    flow.check_structure(gds)            -> list of problems ([] = pass)
    flow.signoff(pex='c', sch_source=..., gds=None) -> summary dict, written to cell.out/signoff.txt

Command line (the Makefile's `<block>-signoff`, `<block>-layout` ... targets):
    python -m cpelab.signoff BLOCK {build,drc,lvs,pex,structure,signoff} [--pex c|rc|none] [--sch SOURCE] [--gds FILE]
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from . import drc, lvs, pex, structure
from .cell import Cell
from .tools import FlowError  # noqa: F401  (re-exported: callers catch flow.FlowError)


def bbox_area_mm2(gds: Path, top: str) -> float:
    ly = db.Layout()
    ly.read(str(gds))
    b = ly.cell(top).dbbox()
    return b.width() * b.height() / 1e6


class Flow:
    FlowError = FlowError

    def __init__(self, cell: Cell):
        self.cell = cell
        self.TOP = cell.top
        self.PINS = tuple(cell.pins)
        self.OUT = Path(cell.out)

    # build
    def build_into(self, out_gds: Path) -> Path:
        return Path(self.cell.build(Path(out_gds)))

    def build_layout(self, out_gds: Path | None = None) -> Path:
        return self.build_into(out_gds or self.OUT / f"{self.TOP}.gds")

    def bbox_area_mm2(self, gds: Path) -> float:
        return bbox_area_mm2(gds, self.TOP)

    def schematic_netlist(self, source: str = "sizing") -> Path:
        return Path(self.cell.schematic(source))

    # checks
    def run_drc_magic(self, gds: Path, work: Path | None = None, timeout: float = 900) -> int:
        return drc.magic_drc(gds, self.TOP, work, timeout, self.cell.kit)

    def run_drc_klayout(self, gds: Path, work: Path | None = None, timeout: float = 1800) -> int:
        if self.cell.klayout_drc is not None:
            return int(self.cell.klayout_drc(gds, work))
        return drc.klayout_drc(gds, self.TOP, work, timeout)

    def run_lvs(self, gds: Path, schematic: Path | None = None, work: Path | None = None,
                timeout: float = 900, exact: bool | None = None) -> dict:
        sch = schematic or self.schematic_netlist()
        return lvs.run_lvs(gds, sch, self.TOP, tuple(self.cell.devices), work, timeout,
                           self.cell.lvs_exact if exact is None else exact, self.cell.kit)

    def extract(self, gds: Path, work: Path, timeout: float = 900) -> Path:
        return lvs.extract(gds, self.TOP, work, timeout, self.cell.kit)

    def run_pex(self, gds: Path, mode: str = "c", work: Path | None = None, timeout: float = 1800) -> Path:
        return pex.run_pex(gds, self.TOP, self.PINS, mode, work, timeout, tuple(self.cell.rc_skip_nets), self.cell.kit)

    def extract_for_bench(self, gds: Path, mode: str = "c", work: Path | None = None) -> pex.Extracted:
        return pex.extract_for_bench(gds, self.TOP, self.PINS, mode, work, tuple(self.cell.rc_skip_nets), self.cell.kit)

    def wrap_merged(self, raw: Path, ext: Path):
        return pex.wrap_merged(raw, ext, self.TOP, self.PINS)

    def check_structure(self, gds: Path) -> list[str]:
        return structure.check(gds, self.TOP, tuple(self.cell.structure), self.cell.layers)

    # the whole sign-off
    def signoff(self, pex_mode: str | None = "c", sch_source: str = "sizing", gds: Path | None = None) -> dict:
        """Build (unless gds given), both DRC decks, LVS, structure check and PEX; writes
        <out>/signoff.txt.  'pass' is the overall verdict."""
        t = {}
        t0 = time.time()
        gds = Path(gds) if gds else self.build_layout()
        t["build_s"] = time.time() - t0
        sch = self.schematic_netlist(sch_source)

        def timed(fn, *a):
            t1 = time.time()
            r = fn(*a)
            return r, time.time() - t1
        with ThreadPoolExecutor(3) as ex:
            fm = ex.submit(timed, self.run_drc_magic, gds)
            fk = ex.submit(timed, self.run_drc_klayout, gds)
            fl = ex.submit(timed, self.run_lvs, gds, sch)
            (dm, t["drc_magic_s"]), (dk, t["drc_klayout_s"]), (lv, t["lvs_s"]) = \
                fm.result(), fk.result(), fl.result()
        st = self.check_structure(gds)
        extra = {}
        for name, fn in self.cell.extra_checks:
            t1 = time.time()
            extra[name] = fn(gds)
            t[f"{name}_s"] = time.time() - t1
        res = {"gds": str(gds), "area_mm2": round(self.bbox_area_mm2(gds), 5), "drc_magic": dm,
               "drc_klayout": dk, "lvs_pass": lv["pass"],
               "lvs_lines": [ln for ln in lv["lines"] if "match" in ln.lower()][-2:],
               "lvs_devices": lv["devices"] or "counts and sizes equal",
               "schematic": str(sch), "structure": st or "ok"}
        res.update({name: probs or "ok" for name, probs in extra.items()})
        if pex_mode:
            t1 = time.time()
            res["pex"] = str(self.run_pex(gds, pex_mode))
            t[f"pex_{pex_mode}_s"] = time.time() - t1
        res["times_s"] = {k: round(v, 1) for k, v in t.items()}
        res["pass"] = dm == 0 and dk == 0 and lv["pass"] and not st and not any(extra.values())
        self.OUT.mkdir(parents=True, exist_ok=True)
        (self.OUT / "signoff.txt").write_text("\n".join(f"{k}: {v}" for k, v in res.items()) + "\n")
        return res


def main(argv=None) -> int:
    import argparse
    from .. import blocks
    ap = argparse.ArgumentParser(description="sign-off flow of a block's cell")
    ap.add_argument("block")
    ap.add_argument("step", choices=["build", "drc", "lvs", "pex", "structure", "signoff"])
    ap.add_argument("--gds", type=Path, default=None)
    ap.add_argument("--pex", choices=["c", "rc", "none"], default="c")
    ap.add_argument("--sch", default="sizing", help="schematic source the block's cell knows (e.g. sizing, repo)")
    a = ap.parse_args(argv)
    flow = blocks.get(a.block).flow
    gds = a.gds or flow.OUT / f"{flow.TOP}.gds"
    if a.step == "build":
        print(flow.build_layout())
        info = flow.OUT / "layout_info.txt"
        if info.is_file():
            print(info.read_text())
        return 0
    if a.step != "signoff" and not gds.is_file():
        print(f"error: {gds} does not exist: run the build step first (make {a.block}-layout)")
        return 2
    if a.step == "drc":
        m, k = flow.run_drc_magic(gds), flow.run_drc_klayout(gds)
        print(f"DRC Magic drc(full): {m} errors; KLayout kit deck ({flow.cell.kit}): {k} errors")
        return 0 if m == 0 and k == 0 else 1
    if a.step == "lvs":
        r = flow.run_lvs(gds, flow.schematic_netlist(a.sch))
        print("\n".join(r["lines"][-4:]))
        print("\n".join(r["devices"]) or "device counts and sizes equal")
        print("LVS", "PASS" if r["pass"] else "FAIL", r["report"])
        return 0 if r["pass"] else 1
    if a.step == "pex":
        print(flow.run_pex(gds, "c" if a.pex == "none" else a.pex))
        return 0
    if a.step == "structure":
        p = flow.check_structure(gds)
        print(p or "structure ok")
        return 1 if p else 0
    r = flow.signoff(None if a.pex == "none" else a.pex, a.sch, a.gds)
    print((flow.OUT / "signoff.txt").read_text())
    return 0 if r["pass"] else 1
