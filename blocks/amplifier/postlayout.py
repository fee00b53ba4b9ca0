"""Post-layout figures of chopper_ia: the amplifier's own benches (characterise.gain / mc) on the
extracted netlist of its layout, beside the same benches on the schematic.

    python -m blocks.amplifier.postlayout            # short form (CI): build/amplifier/postlayout/postlayout.md
    python -m blocks.amplifier.postlayout --long     # long form: blocks/amplifier/postlayout.md
    python -m blocks.amplifier.postlayout --rc       # R+C extraction instead of C-only (long runs)

Rows judged (spec/spec.yaml): amp_gain_post, amp_offset_post, amp_supply_post (limits of amp_gain,
amp_offset, amp_supply), amp_area (information).  Exit status 1 if a limit row fails.
The extracted netlist replaces the schematic's netlist as $AMP in the same decks: same sources,
clocks (ideal voltage sources: bench parts), loads and measures.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from cpelab import datasheet as ds
from cpelab import spec
from cpelab.spice import BUILD

from . import characterise as ch

HERE = Path(__file__).resolve().parent
# CI: post-layout only (the schematic's own figures are in the amplifier's CI datasheet); the long
# form runs both views side by side
SHORT = {"corners": [("tt", 27.0, 3.3)], "seeds": [1, 2, 3, 4], "pre": False}
LONG = {"corners": [(c, t, v) for c in ("tt", "ss", "ff", "sf", "fs") for t in (-40.0, 27.0, 85.0)
                    for v in (3.3,)] + [("ff", 85.0, 3.6), ("ss", -40.0, 3.0)],
        "seeds": list(range(1, 31)), "pre": True}


def extracted(mode: str = "c", gds: Path | None = None, log=print) -> tuple[Path, Path]:
    """(extracted netlist for the benches, GDS); builds the layout when no GDS is given."""
    from .signoff import FLOW
    if gds is None:
        gds = FLOW.OUT / f"{FLOW.TOP}.gds"
        if not gds.is_file():
            log(f"building the layout into {gds}")
            gds = FLOW.build_layout()
    ex = FLOW.extract_for_bench(Path(gds), mode)
    return Path(ex.path).resolve(), Path(gds)


def collect(form: dict, mode: str = "c", gds: Path | None = None, log=print, amp_post: Path | None = None,
            kit_r: bool | None = None) -> dict:
    """kit_r (default: the long form): the kit's own res_xhigh_po model in the chopped benches, as
    the amplifier's long-form datasheet; otherwise its constant-value stand-in (CI form)."""
    kit_r = form is LONG if kit_r is None else kit_r
    saved = ch.b.LINEAR_R
    ch.b.LINEAR_R = not kit_r
    try:
        res = _collect(form, mode, gds, log, amp_post)
    finally:
        ch.b.LINEAR_R = saved
    res["res_model"] = "kit" if kit_r else "stand-in"
    return res


def pex_tb() -> Path:
    """The amplifier's decks for the extracted netlist: a copy of tb/ in build/ whose `.nodeset`
    lines keep only the nodes on the cell's pins (v(OUTP), v(OUTN)): the schematic's internal
    names (xa.fbp, xa.a_o1 ...) do not exist in the extracted netlist (Magic names them a_x_y#).
    Source stepping (.option gminsteps=0), the fix for the false operating point, is kept."""
    import re
    import shutil
    src, dst = ch.b.HERE / "tb", BUILD / "amplifier/postlayout/tb"
    if dst.exists():
        shutil.rmtree(dst)
    shutil.copytree(src, dst)
    for f in dst.glob("*.spice"):
        t = f.read_text()
        t2 = re.sub(r"(?im)^\.nodeset\s+(.*)$", lambda m: ".nodeset " + " ".join(
            x for x in re.findall(r"v\([^)]*\)=\S+", m.group(1)) if "." not in x.split(")")[0]), t)
        f.write_text(t2)
    return dst


def _collect(form, mode, gds, log, amp_post) -> dict:
    times = {}
    t0 = time.time()
    if amp_post is None:
        amp_post, gds = extracted(mode, gds, log)
    times[f"pex_{mode}"] = time.time() - t0
    log(f"extracted netlist: {amp_post}")
    res = {"netlist": amp_post, "gds": gds, "mode": mode, "times": times}
    views = (("pre", None), ("post", amp_post)) if form.get("pre", True) else (("post", amp_post),)
    for view, amp in views:
        t1 = time.time()
        saved = ch.b.TB
        if amp is not None:
            ch.b.TB = pex_tb()
        try:
            res[f"gain_{view}"] = ch.gain(form["corners"], amp=amp, tag=f"pl_gain_{view}", times=times)
            res[f"mc_{view}"] = ch.mc(form["seeds"], amp=amp, tag=f"pl_mc_{view}", times=times)
        finally:
            ch.b.TB = saved
        log(f"{view}: {time.time() - t1:.0f} s")
    return res


def from_runs(form: dict, mode: str = "c", root: Path | None = None) -> dict:
    """The result dict of `collect` re-measured from the run folders a previous collect left in
    build/amplifier/bench (no simulation; for re-writing the report)."""
    root = Path(root or ch.b.WORK)
    res = {"mode": mode, "times": {}, "gds": None}
    views = ("pre", "post") if form.get("pre", True) else ("post",)
    for view in views:
        g = []
        for corner, temp, vdd in form["corners"]:
            wd = root / f"pl_gain_{view}_{corner.replace('+', '_')}_{temp:g}_{vdd:g}"
            r = ch.b.gain_figures(ch.b.read(wd / "g.dat", ch.TSTOP))
            r.update(corner=corner, temp=temp, vdd=vdd, tag=wd.name)
            g.append(r)
        res[f"gain_{view}"] = g
        m = []
        for s in form["seeds"]:
            f = max(root.glob(f"pl_mc_{view}_r1k_tt_*/mc_{s}.dat"), key=lambda p: p.stat().st_mtime)
            tstop = ch.b.T_SETTLE + 1 / ch.b.F_SIG
            r = ch.b.cm_figures(ch.b.read(f, tstop), ch.CM_AMP, ch.b.T_SETTLE, tstop, ch.b.F_SIG)
            r.update(seed=s, src="r1k", corner="tt")
            m.append(r)
        res[f"mc_{view}"] = m
    return res


def verdicts(res: dict, rows: dict | None = None) -> list[dict]:
    rows = rows or spec.load()
    out = []
    g = [r["gain"] for r in res["gain_post"]]
    out.append(ds.verdict(rows, "amp_gain_post", g, g[0], [min(g), max(g)]))
    st = ch.b.mc_stat([r["offset_uV"] for r in res["mc_post"]])
    out.append(ds.verdict(rows, "amp_offset_post", [st["mean_abs_3s"]], st["mean_abs_3s"], [st["mean_abs_3s"]],
                          f"{st['n']} seeds"))
    i = [r["idd_uA"] for r in res["gain_post"]]
    out.append(ds.verdict(rows, "amp_supply_post", i, i[0], [max(i)]))
    if res.get("gds"):
        from .signoff import FLOW
        a = FLOW.bbox_area_mm2(Path(res["gds"]))
        out.append(ds.verdict(rows, "amp_area", [a], a, [a]))
    return out


def side_by_side(res: dict) -> list[str]:
    L = [f"## Pre- and post-layout ({'C-only' if res['mode'] == 'c' else 'R+C'} extraction)", "",
         "| corner | temp C | VDD V | gain pre | gain post | offset pre uV | offset post uV | "
         "ripple pre mV | ripple post mV | IDD pre uA | IDD post uA | Zin pre MOhm | Zin post MOhm |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    pre_run = "gain_pre" in res
    if not pre_run:        # CI form: post-layout only, pre columns empty
        na = {"gain": float("nan"), "offset_uV": float("nan"), "ripple_mV": float("nan"), "idd_uA": float("nan"),
              "zin_Mohm": float("nan")}
        res = dict(res, gain_pre=[dict(na, corner=g["corner"], temp=g["temp"], vdd=g["vdd"]) for g in res["gain_post"]],
                   mc_pre=[{"offset_uV": float("nan"), "cmrr_dB": float("nan")}])
    for a, b in zip(res["gain_pre"], res["gain_post"]):
        L.append(f"| {a['corner']} | {a['temp']:g} | {a['vdd']:g} | {a['gain']:.3f} | {b['gain']:.3f} | "
                 f"{a['offset_uV']:.2f} | {b['offset_uV']:.2f} | {a['ripple_mV']:.3f} | {b['ripple_mV']:.3f} | "
                 f"{a['idd_uA']:.2f} | {b['idd_uA']:.2f} | {a['zin_Mohm']:.0f} | {b['zin_Mohm']:.0f} |")
    L += ["", "Gain runs: nominal netlist (no mismatch), 5 mV peak differential at 1 kHz, 1 kOhm source; "
          "the offset column is the output mean / gain of that run (layout asymmetry only).", "",
          "| Monte Carlo (tt 27 C 3.3 V, per-instance mismatch) | pre | post |", "|---|---|---|"]
    sp = ch.b.mc_stat([r["offset_uV"] for r in res["mc_pre"]])
    so = ch.b.mc_stat([r["offset_uV"] for r in res["mc_post"]])
    seeds = ", ".join(str(r["seed"]) for r in res["mc_post"])
    for k, lab in (("mean", "mean uV"), ("sigma", "sigma uV"), ("mean_abs_3s", "abs(mean) + 3 sigma uV"),
                   ("worst", "worst uV")):
        L.append(f"| {lab} | {sp[k]:.2f} | {so[k]:.2f} |")
    cp = [r["cmrr_dB"] for r in res["mc_pre"]]
    co = [r["cmrr_dB"] for r in res["mc_post"]]
    L.append(f"| CMRR worst dB | {min(cp):.1f} | {min(co):.1f} |")
    for view, rs in (("pre", res["mc_pre"]), ("post", res["mc_post"])):
        stuck = [r.get("seed") for r in rs if r.get("stuck")]
        if stuck:
            ok = ch.b.mc_stat([r["offset_uV"] for r in rs if not r.get("stuck")])
            L.append(f"| {view}: stuck runs (outputs' common mode off VCM by > 0.1 V) | seeds {stuck} | "
                     f"without them: abs(mean) + 3 sigma {ok['mean_abs_3s']:.2f} uV over {ok['n']} seeds (not the verdict) |")
    L += ["", f"Seeds {seeds}.  Post-layout: every extracted finger is its own instance with its own mismatch "
          "draw (the schematic's devices are single instances).", ""]
    if not pre_run:
        L = [ln.replace("| nan ", "| - ").replace("| inf ", "| - ") for ln in L]
        L.insert(1, "\nCI form: post-layout only ('-': the pre-layout view runs in the long form).")
    return L


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--long", action="store_true")
    ap.add_argument("--rc", action="store_true")
    ap.add_argument("--gds", type=Path, default=None)
    ap.add_argument("--kit-r", choices=("yes", "no"), default=None,
                    help="res_xhigh_po model: the kit's (default in --long) or the stand-in (default in CI form)")
    ap.add_argument("--reuse", action="store_true", help="re-measure the runs already in build/ (no simulation)")
    a = ap.parse_args(argv)
    form = LONG if a.long else SHORT
    kit_r = None if a.kit_r is None else a.kit_r == "yes"
    if a.reuse:
        res = from_runs(form, "rc" if a.rc else "c")
        res["gds"] = a.gds or (BUILD / "amplifier/layout/chopper_ia.gds")
        res["res_model"] = "kit" if (form is LONG if kit_r is None else kit_r) else "stand-in"
    else:
        res = collect(form, "rc" if a.rc else "c", a.gds, kit_r=kit_r)
    v = verdicts(res)
    md = (HERE if a.long else BUILD / "amplifier/postlayout") / "postlayout.md"
    intro = [f"Generated by `python -m blocks.amplifier.postlayout{' --long' if a.long else ''}`"
             f"{' --rc' if a.rc else ''}; layout by blocks/amplifier/placement.py, extraction by the shared "
             "sign-off flow (Magic).  Short form in CI; this is the "
             f"{'long' if a.long else 'short'} form.  res_xhigh_po model in the benches: "
             f"{'the kit' + chr(39) + 's own' if res['res_model'] == 'kit' else 'the constant-value stand-in (blocks/amplifier/models.py)'}.", ""]
    ds.write(md, "chopper_ia after layout", intro, v, "Post-layout rows", [side_by_side(res)])
    ds.runtime_log(BUILD / "amplifier/runtime.log", "amplifier", "postlayout-long" if a.long else "postlayout",
                   res["times"])
    ds.print_verdicts(v)
    print(md)
    return 1 if ds.failed(v) else 0


if __name__ == "__main__":
    sys.exit(main())
