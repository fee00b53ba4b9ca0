"""Post-extraction figures of cpe_element: the Release-2 benches re-run on the extracted layout.

The layout is built from the current sizing into build/element/postlayout/ (cpelab.signoff),
checked by LVS and extracted (Magic, C-only; R+C in the long form).  The schematic netlist and each
extracted netlist then run the same benches (blocks.element.benches: impedance,
corners, series, bulk; one parallel batch through cpelab.bench.run_views) at the conditions CONDS:

    tt 27 C   typical
    hh -40 C  lowest Ca of the pre-layout corner table (R +15 %, cold)
    ll 85 C   highest Ca, the in-band phase farthest from -45 deg, the largest bulk current and
              (with the other 85 C corners) the smallest bulk tuning ratio of the pre-layout table

Every element row of spec/spec.yaml is judged on each extracted netlist (blocks.element.verdicts.judge,
same rules as before layout); `elem_area` is the bounding box of the extracted GDS.

A layout whose extraction merges two pins (a bulk shorted to the substrate/RET: no deep n-well, a tap
bridge) gives a subckt without one of the pins.  `extract` then wraps it so that the bench still sees
four pins, joined by a 0 V source exactly as the layout joins them (Magic's `equiv` record in the .ext
file says which): the bulk bias then drives RET, not an isolated p-well.

    python -m blocks.element.postlayout [--rc] [--gds FILE] [--all]    (--all: 33 conditions)
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cpelab import bench
from cpelab.spice import BUILD, ROOT

from . import benches as B
from .block import FLOW as flow
from .netlists import netlist
from .verdicts import judge as judge_rows

WORK = BUILD / "element/postlayout"
CONDS = (("tt", 27), ("hh", -40), ("ll", 85))
TT = ("tt", 27)
LABELS = {"sch": "schematic", "pex_c": "C-only PEX", "pex_rc": "R+C PEX"}
# The R+C netlist (~1e5 lines) takes ngspice 1-2 min per AC run: impedance and corner cases only,
# no tt sweeps, and a longer per-run timeout.
SLOW = {"pex_rc": 900}


def extract(gds: Path, mode: str = "c", work: Path | None = None):
    """Extracted netlist of `gds` ready for the element benches (cpelab.signoff.pex.Extracted)."""
    return flow.extract_for_bench(gds, mode, work)


def wrap_merged(raw: Path, ext: Path):
    return flow.wrap_merged(raw, ext)


def layout_gds(work: Path = WORK) -> Path:
    """The layout of the current sizing, built into `work` (not the layout flow's shared folder)."""
    return flow.build_into(Path(work).resolve() / "gds" / f"{flow.TOP}.gds")


# ---------------------------------------------------------------------------------------------
# benches
# ---------------------------------------------------------------------------------------------

def benches(conds=CONDS, sweeps: bool = True) -> list:
    """Impedance at each condition, the corner cases (0/0.7 V series, 0.9 V bulk) at each
    condition, and the full series and bulk sweeps at tt 27 C."""
    bs = [B.IMPEDANCE_ROW.with_(conditions=tuple(conds)), B.CORNER_CASES.with_(conditions=tuple(conds))]
    if sweeps:
        bs += [B.SERIES, B.BULK]
    return bs


def _shape(m: dict, conds) -> dict:
    r = {"imp": {tuple(c): m["impedance"][(c[0], c[1], "")] for c in conds}, "corners": m["corners"]}
    if "series" in m:
        r["series"], r["bulk"] = m["series"], m["bulk"]
    return r


def simulate(netlists: dict, conds=CONDS, sweeps: bool = True, root: Path | None = None, log=None) -> dict:
    """{label: element netlist or None (schematic)} -> {label: measured dict}, one parallel batch
    (cpelab.bench.run_views: the DUT netlist swapped per label)."""
    plan = {k: (v or netlist(), benches(conds, sweeps and k not in SLOW)) for k, v in netlists.items()}
    for k in plan:                    # the big R+C netlists: KLU solver (blocks.element.benches.KLU)
        if k in SLOW:
            plan[k] = (plan[k][0], [b.with_(params={**b.params, **B.KLU}) for b in plan[k][1]])
    res = bench.run_views(plan, slow=SLOW, root=root or WORK / "bench", log=log)
    return {k: _shape(m, conds) for k, m in res.items()}


def judge(meas: dict, area: tuple) -> list[dict]:
    """Every element row on one netlist's measurements (the pre-layout rules)."""
    return judge_rows({"corners": meas["corners"], "area": area})


# ---------------------------------------------------------------------------------------------
# the whole post-layout run
# ---------------------------------------------------------------------------------------------

def run(rc: bool = False, gds: Path | None = None, log=print, conds=CONDS) -> dict:
    """Build (unless `gds`), LVS and extract in parallel, run the benches on the schematic and the
    extracted netlists, judge.  Result keys: gds, area, lvs, extracted, meas, verdicts, ok, times."""
    t = {}
    t0 = time.time()
    log(f"[{time.strftime('%H:%M:%S')}] post-layout: building the layout ...")
    gds = Path(gds).resolve() if gds else layout_gds()
    work = gds.parent
    t["build"] = time.time() - t0
    t1 = time.time()
    log(f"[{time.strftime('%H:%M:%S')}] post-layout: LVS and {'C and R+C' if rc else 'C-only'} extraction ...")
    sch = flow.schematic_netlist("sizing")
    with ThreadPoolExecutor(3) as ex:
        flv = ex.submit(flow.run_lvs, gds, sch, work / "lvs")
        fx = {m: ex.submit(extract, gds, m, work / f"pex_{m}") for m in (("c", "rc") if rc else ("c",))}
        lvs = flv.result()
        ext = {f"pex_{m}": f.result() for m, f in fx.items()}
    t["lvs+extraction"] = time.time() - t1
    area_mm2 = flow.bbox_area_mm2(gds)
    area = (area_mm2, f"bounding box of the extracted layout {gds.relative_to(ROOT) if gds.is_relative_to(ROOT) else gds}")
    t2 = time.time()
    nets = {"sch": None, **{k: e.path for k, e in ext.items()}}
    log(f"[{time.strftime('%H:%M:%S')}] post-layout: benches on {', '.join(nets)} ...")
    meas = simulate(nets, conds, log=log)
    t["benches"] = time.time() - t2
    verdicts = {k: judge(meas[k], area) for k in nets}
    t["total"] = time.time() - t0
    log(f"[{time.strftime('%H:%M:%S')}] post-layout: done in {t['total']:.1f} s")
    p = {"gds": gds, "area": area, "lvs": lvs, "extracted": ext, "meas": meas,
         "verdicts": verdicts, "times": t, "conds": list(conds), "rc": rc}
    p["ok"] = ok_of(p)
    return p


def ok_of(p: dict) -> bool:
    """Post-layout verdict: LVS passes and no element row fails on any extracted netlist."""
    return bool(p["lvs"]["pass"]) and all(v["ok"] is not False for k, vs in p["verdicts"].items()
                                          if k != "sch" for v in vs)


def _g(x, fmt="{:.3f}"):
    return "n/a" if x is None else fmt.format(x)


def markdown(p: dict, plot_rel: str | None = None) -> list[str]:
    """The "After extraction" section of the datasheet."""
    labels = list(p["meas"])
    ext = [k for k in labels if k != "sch"]
    conds = ", ".join(f"{c} {t} C" for c, t in p["conds"])
    lv = p["lvs"]
    L = ["## After extraction", "",
         f"Layout built from the current sizing by `cpelab.signoff` ({p['gds'].name}, bounding box "
         f"{p['area'][0]:.5f} mm^2); LVS (Magic + netgen, kit setup): "
         f"{'PASS' if lv['pass'] else '**FAIL**'}; extracted by Magic "
         + " and ".join(LABELS[k] for k in ext) + f".  Conditions {conds}: tt typical; hh -40 C gives the "
         "lowest and ll 85 C the highest Ca of the pre-layout corner table, ll 85 C also the in-band phase "
         "farthest from -45 deg and, with the other 85 C corners, the largest bulk current and smallest bulk "
         "tuning ratio.  Same benches and bench conditions as above; each row is judged over these conditions.",
         ""]
    head = "| row | limit | " + " | ".join(f"{LABELS[k]} min / typ / max" for k in labels) + \
           " | " + " | ".join(f"{LABELS[k]} result" for k in ext) + " |"
    L += [head, "|" + "---|" * (2 + len(labels) + len(ext))]
    ids = [v["id"] for v in p["verdicts"][labels[0]]]
    for i, rid in enumerate(ids):
        row = p["verdicts"][labels[0]][i]["row"]
        cells = []
        fmt = "{:.5f}" if rid == "elem_area" else "{:.3f}"
        for k in labels:
            v = p["verdicts"][k][i]
            cells.append(f"{_g(v['min'], fmt)} / {_g(v['typ'], fmt)} / {_g(v['max'], fmt)}")
        res = []
        for k in ext:
            v = p["verdicts"][k][i]
            res.append("not measured" if v["ok"] is None else ("PASS" if v["ok"] else "**FAIL**"))
        L.append(f"| {rid} | {row.limit_text()} | " + " | ".join(cells) + " | " + " | ".join(res) + " |")
    L += ["", "| netlist | corner | T (C) | Ca(0 V) | Ca(0.7 V) | series ratio | worst phase (deg) | "
              "in-band phase range, 0 V (deg) | Ca(VB 0.9 V) | bulk ratio | I_bulk (uA) |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for ci in range(len(p["conds"])):
        for k in labels:
            c = p["meas"][k]["corners"][ci]
            ph = max((c["ph_s0"], c["ph_s07"]), key=lambda x: abs(x + 45))
            im = p["meas"][k]["imp"][tuple(p["conds"][ci])]
            sel = B.band_mask(im["f"])
            rng = f"{im['phase'][sel].min():.2f} .. {im['phase'][sel].max():.2f}"
            L.append(f"| {LABELS[k]} | {c['corner']} | {c['temp']} | {c['ca_s0']:.3f} | {c['ca_s07']:.3f} | "
                     f"{c['ratio_series']:.3f} | {ph:.2f} | {rng} | {c['ca_b09']:.3f} | {c['ratio_bulk']:.3f} | "
                     f"{c['i_bulk_ua']:.2f} |")
    labels = [k for k in labels if "bulk" in p["meas"][k]]
    L += ["", "Worst phase = the in-band phase farthest from -45 deg (series bias 0 and 0.7 V, as the "
          "elem_phase row); the ladder's ripple has peaks near -42.5 and troughs near -47.2 deg of almost "
          "equal size, so a shift of 0.1-0.2 deg moves the worst value from a peak to a trough: read the "
          "phase range column for the size of the change.  Bulk current and bulk ratio after extraction "
          "include the source/drain junction areas and perimeters Magic extracts (the schematic carries its "
          "own per-device estimates).  After extraction the bulk current at -40 C is above the 27 C figure, "
          "the reverse of the schematic: Magic's netlist puts the whole shared source diffusion of the "
          "gate-capacitor fingers on one device and gives every other device as = ps = 0; a zero-area "
          "junction in the model keeps a fixed saturation current that does not fall with temperature, "
          "which is the likely cause (the netlist is used as extracted; the cold-corner bulk figures after "
          "extraction are therefore pessimistic, and still inside the limits).",
          "", "Bulk tuning at tt 27 C (VB pin from 50 Ohm, limiter in the block): p-well voltage / bulk current / Ca per netlist"
          + (" (R+C PEX: corner cases above only, its runs take minutes)" if "pex_rc" in p["meas"] else "")
          + ".", "",
          "| V on the VB pin (V) | " + " | ".join(LABELS[k] for k in labels) + " |",
          "|---|" + "---|" * len(labels)]
    for i, v in enumerate(B.VBULK):
        L.append(f"| {v:.2f} | " + " | ".join(
            f"{p['meas'][k]['bulk']['vpw'][i]:.3f} V / {p['meas'][k]['bulk']['i_ua'][i]:.2f} uA / "
            f"{p['meas'][k]['bulk']['ca'][i]:.3f}" for k in labels) + " |")
    L += ["", "Series-bias tuning at tt 27 C (Ca per netlist).", "",
          "| V_series (V) | " + " | ".join(LABELS[k] for k in labels) + " |", "|---|" + "---|" * len(labels)]
    for i, v in enumerate(B.VSER):
        L.append(f"| {v:.2f} | " + " | ".join(f"{p['meas'][k]['series']['ca'][i]:.3f}" for k in labels) + " |")
    if plot_rel:
        L += ["", f"![Bode, schematic vs extracted]({plot_rel})"]
    L += ["", "Messages (extracted):", ""]
    for k in ext:
        L += [f"- {LABELS[k]}: {v['msg']}" for v in p["verdicts"][k]]
    if not lv["pass"]:
        L += [f"- LVS failed: {'; '.join(lv['lines'][-3:] + lv.get('devices', []))}"]
    return L


def plot(p: dict, path: Path):
    from cpelab import plots as P
    from cpelab import spec
    BAND = B.BAND
    row = spec.load()["elem_phase"]
    fig, (a1, a2) = P.figure(2, 1, figsize=(7, 6.5), sharex=True)
    styles = {"sch": "-", "pex_c": "--", "pex_rc": ":"}
    for k, m in p["meas"].items():
        for j, cond in enumerate(p["conds"]):
            im = m["imp"][cond]
            lab = f"{LABELS[k]}, {cond[0]} {cond[1]} C"
            a1.loglog(im["f"], im["mag"], styles[k], color=f"C{j}", lw=1, label=lab)
            a2.semilogx(im["f"], im["phase"], styles[k], color=f"C{j}", lw=1, label=lab)
    a2.fill_between([BAND[0], BAND[1]], row.lo, row.hi, alpha=0.15, color="g")
    a1.set_ylabel("|Z| (ohm)")
    a2.set_ylabel("phase (deg)"); a2.set_xlabel("f (Hz)"); a2.set_ylim(-70, -20)
    a2.legend(fontsize=6, ncol=2)
    a1.set_title("Schematic (solid) vs C-only PEX (dashed)" + (" vs R+C PEX (dotted)" if "pex_rc" in p["meas"] else ""))
    P.save(fig, path)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rc", action="store_true", help="also R+C extraction (about 3 min)")
    ap.add_argument("--gds", type=Path)
    ap.add_argument("--all", action="store_true",
                    help="every corner x temperature of the long datasheet (33 conditions, cross corners "
                         "included) instead of CONDS; with --rc about 25 min on 3 workers")
    a = ap.parse_args(argv)
    p = run(a.rc, a.gds, conds=B.conditions(cross=True) if a.all else CONDS)
    print("\n".join(markdown(p)))
    return 0 if p["ok"] else 1


if __name__ == "__main__":
    raise SystemExit(main())
