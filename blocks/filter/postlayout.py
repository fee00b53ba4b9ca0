"""Post-extraction figures of frac_lpf: the AC bench re-run on the extracted layout.

The layout (blocks.filter.placement: the element's own layout as a subcell) is built into
build/filter/postlayout/, checked by LVS (cpelab.signoff, flat reference with exact device counts) and
extracted by Magic (C-only: ground and coupling capacitance; `--rc` adds R+C; the extracted netlists
run with `.option klu`).  The schematic
netlist and each extracted netlist then run the same AC bench (blocks.filter.benches.AC: source DC
0 / 0.7 V, bulk 0.9 V) in one batch at tt 27 C, hh -40 C and ll 85 C (the extreme cut-offs of the
pre-layout table), and every AC row (slope, cut-off, tuning, pass band, supply) is judged on each.

    python -m blocks.filter.postlayout [--rc] [--gds FILE]      (make filter-pex / filter-pex-rc)
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from cpelab import bench
from cpelab import datasheet as DSW
from cpelab.spice import BUILD

from . import benches as B
from .block import FLOW
from .netlist import filter_netlist
from .verdicts import verdicts as all_verdicts

WORK = BUILD / "filter/postlayout"
CONDS = (("tt", 27), ("hh", -40), ("ll", 85))
LABELS = {"sch": "schematic", "pex_c": "C-only PEX", "pex_rc": "R+C PEX"}
AC_ROWS = ("flt_slope", "flt_cutoff", "flt_tune_series", "flt_tune_bulk", "flt_passband_gain", "flt_supply",
           "flt_stopband_floor")
# an extracted netlist does not name the internal nodes X, Y; KLU (kit-notes: the element's R+C extraction
# ran 5x faster, results equal to 1.3e-5)
NO_PROBES = {"VX": "0", "VY": "0", "SOLVER": ".option klu"}


def run(rc: bool = False, gds: Path | None = None, log=print, work: Path = WORK) -> dict:
    work = Path(work).resolve()
    gds = Path(gds) if gds else FLOW.build_into(work / "gds" / f"{FLOW.TOP}.gds")
    lv = FLOW.run_lvs(gds, work=work / "lvs")
    ac = B.AC.with_(conditions=CONDS)
    acx = ac.with_(params={**ac.params, **NO_PROBES})
    plan = {"sch": (filter_netlist(), [ac])}
    modes = ("c", "rc") if rc else ("c",)
    ex = {}
    for m in modes:
        ex[m] = FLOW.extract_for_bench(gds, m, work / f"pex_{m}")
        plan[f"pex_{m}"] = (ex[m].path, [acx])
    res = bench.run_views(plan, root=work / "runs", log=log, slow={"pex_rc": 900})
    out = {"gds": gds, "lvs": lv, "area": FLOW.bbox_area_mm2(gds), "views": {}, "verdicts": {}}
    bias = {n: (s, b) for n, s, b in B.CASES}
    for view, r in res.items():
        acd = {(c, t, *bias[lab]): x for (c, t, lab), x in r["ac"].items()}
        data = {"corners": list(CONDS), "ac": acd}
        out["views"][view] = acd
        out["verdicts"][view] = verdicts(data)
    return out


def verdicts(data: dict) -> list[dict]:
    return [v for v in all_verdicts(data) if v["id"] in AC_ROWS]


def ok_of(r: dict) -> bool:
    return r["lvs"]["pass"] and not any(DSW.failed(v) for v in r["verdicts"].values())


def section(r: dict) -> list[str]:
    """Markdown: the rows on every view, and the figures per condition."""
    L = ["## After extraction", "",
         f"Layout {Path(r['gds']).name}: {r['area']:.4f} mm^2 (bounding box); LVS "
         f"{'unique match, device counts and sizes equal' if r['lvs']['pass'] else 'FAILED'}.  "
         f"AC bench at {', '.join(f'{c} {t} C' for c, t in CONDS)} on the schematic and the extracted netlist(s).", "",
         "| row | limit | " + " | ".join(f"{LABELS[v]} min .. max" for v in r["verdicts"]) + " | result |",
         "|---|---|" + "---|" * len(r["verdicts"]) + "---|"]
    views = list(r["verdicts"])
    for i, rid in enumerate(AC_ROWS):
        vs = [r["verdicts"][v][i] for v in views]
        ok = all(v["ok"] for v in vs)
        L.append(f"| {rid} | {vs[0]['row'].limit_text()} | " +
                 " | ".join(f"{DSW.fmt(v['min'])} .. {DSW.fmt(v['max'])}" for v in vs) +
                 f" | {'PASS' if ok else '**FAIL**'} |")
    L += ["", "fc = relative cut-off (flt_cutoff); floor = highest |H| from 100 kHz to 10 MHz (flt_stopband_floor).", "",
          "| view | corner | T (C) | bias | gain (dB) | fc (kHz) | slope (dB/dec) | floor (dB) | IDD (uA) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for v in views:
        for (c, t, s, b), x in r["views"][v].items():
            L.append(f"| {LABELS[v]} | {c} | {t} | s {s:g} / b {b:g} | {x['gain_db']:.3f} | {x['fc_rel'] / 1e3:.3f} | "
                     f"{x['slope']:.2f} | {x['floor_db']:.1f} | {x['idd_uA']:.2f} |")
    return L


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rc", action="store_true")
    ap.add_argument("--gds", type=Path)
    a = ap.parse_args(argv)
    r = run(a.rc, a.gds, log=lambda s: print(s, flush=True))
    print(f"{'PASS' if r['lvs']['pass'] else 'FAIL'}  LVS of the layout ({r['lvs']['report']})")
    for v, vs in r["verdicts"].items():
        DSW.print_verdicts(vs, f"{LABELS[v]}: ")
    print("\n".join(section(r)))
    return 0 if ok_of(r) else 1


if __name__ == "__main__":
    sys.exit(main())
