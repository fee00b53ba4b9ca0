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
    flow.check_connectivity(gds)         -> list of problems ([] = pass)  cpelab.signoff.connect
    flow.record(gds, lvs_result=None)    -> sign-off record (DRC per deck, LVS counts, structure,
                                            connectivity, area) for cpelab.datasheet.signoff_section
    flow.signoff(pex='c', sch_source=..., gds=None) -> summary dict, written to cell.out/signoff.txt

Command line (the Makefile's `<block>-signoff`, `<block>-layout` ... targets):
    python -m cpelab.signoff BLOCK {build,drc,lvs,pex,structure,connect,signoff} [--pex c|rc|none] [--sch SOURCE] [--gds FILE]
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from . import connect, drc, lvs, pex, structure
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
                           self.cell.lvs_exact if exact is None else exact, self.cell.kit,
                           self.cell.lvs_extract, self.cell.lvs_flat)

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

    def record(self, gds: Path, lvs_result: dict | None = None, schematic: Path | None = None,
               work: Path | None = None, area_limit_mm2: float | None = None) -> dict:
        """The sign-off record a datasheet prints (cpelab.datasheet.signoff_section): Magic DRC,
        KLayout DRC per deck (feol, beol, offgrid), LVS verdict and device counts per model (reuses
        `lvs_result` when given), structure rules, connectivity (None: not run for this kit), the
        cell's extra checks {name: problems}, area and its margin."""
        gds = Path(gds)
        work = Path(work or gds.parent / "signoff")
        sch = schematic or self.schematic_netlist()
        with ThreadPoolExecutor(2) as ex:
            fm = ex.submit(self.run_drc_magic, gds, work / "drc_magic")
            fl = ex.submit(self.run_lvs, gds, sch, work / "lvs") if lvs_result is None else None
            if self.cell.klayout_drc is not None:        # a kit whose KLayout deck the cell runs itself
                dk = {f"{self.cell.kit} deck": self.run_drc_klayout(gds, work / "drc_klayout")}
            else:
                dk = drc.klayout_drc_per_deck(gds, self.TOP, work / "drc_klayout")
            dm = fm.result()
            lv = fl.result() if fl else lvs_result
        extra = {name: list(fn(gds)) for name, fn in self.cell.extra_checks}
        area = self.bbox_area_mm2(gds)
        if area_limit_mm2 is None and self.cell.area_row:
            from .. import spec
            area_limit_mm2 = spec.load()[self.cell.area_row].hi
        return {"top": self.TOP, "gds": gds.name, "drc_magic": dm, "drc_klayout": dk,
                "lvs_pass": bool(lv["pass"]), "lvs_netgen": "match uniquely" if lv.get("match_unique") else "no unique match",
                "lvs_property_errors": bool(lv.get("property_errors")), "lvs_devices": list(lv.get("devices") or []),
                "lvs_lines": [ln for ln in lv.get("lines", []) if "match" in ln.lower()][-2:],
                "lvs_counts": self.device_counts(lv["layout_netlist"], sch),
                "structure_rules": [r[0] + (f" ({r[1].get('label')})" if r[1].get("label") else "")
                                    for r in self.cell.structure],
                "structure": self.check_structure(gds),
                "connectivity": self.check_connectivity(gds) if self.connectivity_on else None,
                "extra": extra,
                "pins_reach": dict(self.cell.pins_reach), "area_mm2": area, "area_limit_mm2": area_limit_mm2}

    def device_counts(self, layout_netlist: Path, schematic: Path) -> dict:
        """{model: {"layout": devices (fingers x m), "schematic": ...}} for the sign-off record."""
        devs = tuple(self.cell.devices)
        a = lvs.summarize(lvs.device_table(layout_netlist, self.TOP, devs, self.cell.lvs_flat))
        b = lvs.summarize(lvs.device_table(schematic, self.TOP, devs, self.cell.lvs_flat))
        return {m: {"layout": a.get(m, {}).get("count", 0), "schematic": b.get(m, {}).get("count", 0)}
                for m in sorted(set(a) | set(b))}

    @property
    def connectivity_on(self) -> bool:
        """Cell.connectivity, or (None) on for the sky130A kit whose layers connect.py knows."""
        c = self.cell.connectivity
        return (self.cell.kit == "sky130A") if c is None else bool(c)

    def check_connectivity(self, gds: Path) -> list[str]:
        """Nets connected through conductors only, pins reaching what the cell says, no floating
        pin island (cpelab.signoff.connect); [] when the check is off for this cell (connectivity_on)."""
        if not self.connectivity_on:
            return []
        c = connect.analyse(gds, self.TOP, self.cell.layers)
        return connect.problems(c, self.PINS, self.cell.pins_reach)

    # the whole sign-off
    def signoff(self, pex_mode: str | None = "c", sch_source: str = "sizing", gds: Path | None = None) -> dict:
        """Build (unless gds given), the sign-off record (Magic DRC, KLayout DRC per deck, LVS with
        device counts, structure rules, connectivity, area) and PEX; writes <out>/signoff.txt.
        'pass' is the overall verdict."""
        t = {}
        t0 = time.time()
        gds = Path(gds) if gds else self.build_layout()
        t["build_s"] = time.time() - t0
        sch = self.schematic_netlist(sch_source)
        t1 = time.time()
        rec = self.record(gds, schematic=sch, work=self.OUT / "signoff")
        t["checks_s"] = time.time() - t1
        res = {"gds": str(gds), "schematic": str(sch), **{k: v for k, v in rec.items() if k not in ("gds",)}}
        # the keys callers read since the restructure (e.g. blocks/element_sg13g2/datasheet.py)
        res["drc_klayout_decks"] = rec["drc_klayout"]
        res["drc_klayout"] = sum(rec["drc_klayout"].values())
        res["lvs_devices"] = rec["lvs_devices"] or "counts and sizes equal"
        res["area_mm2"] = round(rec["area_mm2"], 5)
        res["structure"] = rec["structure"] or "ok"
        res["connectivity"] = "not run for this kit" if rec["connectivity"] is None else (rec["connectivity"] or "ok")
        res.update({name: probs or "ok" for name, probs in res.pop("extra").items()})
        if pex_mode:
            t1 = time.time()
            res["pex"] = str(self.run_pex(gds, pex_mode))
            t[f"pex_{pex_mode}_s"] = time.time() - t1
        res["times_s"] = {k: round(v, 1) for k, v in t.items()}
        res["pass"] = record_pass(rec)
        self.OUT.mkdir(parents=True, exist_ok=True)
        (self.OUT / "signoff.txt").write_text("\n".join(f"{k}: {v}" for k, v in res.items()) + "\n")
        return res


def record_pass(rec: dict) -> bool:
    """Overall verdict of a sign-off record (Flow.record)."""
    lim = rec.get("area_limit_mm2")
    return (rec["drc_magic"] == 0 and all(n == 0 for n in rec["drc_klayout"].values()) and rec["lvs_pass"]
            and not rec["structure"] and not rec["connectivity"] and not any(rec.get("extra", {}).values())
            and (lim is None or rec["area_mm2"] <= lim))


def main(argv=None) -> int:
    import argparse
    from .. import blocks
    ap = argparse.ArgumentParser(description="sign-off flow of a block's cell")
    ap.add_argument("block")
    ap.add_argument("step", choices=["build", "drc", "lvs", "pex", "structure", "connect", "signoff"])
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
    if a.step == "connect":
        p = flow.check_connectivity(gds)
        print("\n".join(p) or "connectivity ok")
        return 1 if p else 0
    r = flow.signoff(None if a.pex == "none" else a.pex, a.sch, a.gds)
    print((flow.OUT / "signoff.txt").read_text())
    return 0 if r["pass"] else 1
