"""SG13G2 element layout and sign-off with the kit's KLayout decks.

    python -m blocks.element_sg13g2.signoff [--fault spacing|open] [--no-drc] [--no-lvs]

build():  runs layout/build_layout.py in KLayout (the kit's PCells need the kit's KLAYOUT_PATH)
          -> build/element_sg13g2/layout/<cell>.gds and <cell>.json (iso box, bounding box, area)
drc():    the kit's run_drc.py (libs.tech/klayout/tech/drc), deep mode, one process (--mp=1: on 2 cores
          it was 5x faster than one process per table), density off
          (a block, not a chip: density is a full-chip rule); every other FEOL/BEOL/extra rule on.
          Returns the violation count parsed from the result database (the script's exit code
          is not trusted alone).
lvs():    the kit's run_lvs.py against the LVS form of the schematic netlist (lvs_netlist()).
          Clean = the kit's cross-reference (read from its .lvsdb with klayout.db) matches the
          circuit, every device and net; schematic pins IN RET VB are the layout nets of those
          names; ISO, which the deck cannot reach (its connectivity never joins nBuLay, the
          isolbox's I terminal, to NWell), is checked as a drawn tie (iso_tie()).  The kit script's
          own verdict is FAIL for that one missing port only; it is reported as kit_outcome_pass.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from cpelab.spice import SimulationError

from . import kit
from .schematic import CELL, NETDIR, PINS, netlist

LAYOUT_SCRIPT = kit.HERE / "layout/build_layout.py"
SIZING_JSON = kit.HERE / "sizing.json"
LAYOUT_INFO = kit.HERE / "layout/layout_info.json"     # committed copy (the schematic's isolbox size)
OUT = kit.BUILD / "layout"


class SignoffError(SimulationError):
    pass


def _klayout_env():
    env = dict(os.environ, KLAYOUT_PATH=str(kit.kit_root() / "libs.tech/klayout"),
               PDK_ROOT=str(kit.kit_root().parent), PDK=kit.PDK)
    return env


def build(fault: str = "", out_dir: Path = OUT, timeout: float = 300) -> Path:
    exe = shutil.which("klayout")
    if not exe:
        raise SignoffError("klayout is not on PATH")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / (CELL + (f"_{fault}" if fault else "") + ".gds")
    cmd = [exe, "-zz", "-r", str(LAYOUT_SCRIPT), "-rd", f"sizing={SIZING_JSON}", "-rd", f"out={gds}"]
    if fault:
        cmd += ["-rd", f"fault={fault}"]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, env=_klayout_env(),
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SignoffError(f"{LAYOUT_SCRIPT}: KLayout did not finish within {timeout:.0f} s") from None
    log = p.stdout + p.stderr
    if p.returncode != 0 or not gds.is_file() or "wrote" not in log:
        raise SignoffError(f"{LAYOUT_SCRIPT}: layout failed (exit {p.returncode}): {log.strip()[-600:]}")
    return gds


def layout_info(gds: Path) -> dict:
    return json.loads(Path(gds).with_suffix(".json").read_text())


def drc(gds: Path, run_dir: Path | None = None, timeout: float = 900, mp: int = 1,
        tables: tuple[str, ...] = ()) -> dict:
    """Kit DRC; returns {"count": n, "rules": {rule: count}, "run_dir": path}.  `tables` restricts the
    run to those rule tables of the deck (e.g. ("gatpoly", "metal1")); empty = every table."""
    gds = Path(gds)
    run_dir = Path(run_dir or gds.parent / f"drc_{gds.stem}")
    shutil.rmtree(run_dir, ignore_errors=True)
    script = kit.kit_root() / "libs.tech/klayout/tech/drc/run_drc.py"
    cmd = ["python3", str(script), f"--path={gds}", f"--run_dir={run_dir}",
           f"--mp={mp}", "--no_density", "--run_mode=deep", f"--topcell={CELL}"] + [f"--table={t}" for t in tables]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, env=_klayout_env(),
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SignoffError(f"kit DRC on {gds} did not finish within {timeout:.0f} s") from None
    log = p.stdout + p.stderr
    (gds.parent / f"{gds.stem}.drc.log").write_text(log)
    dbs = list(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise SignoffError(f"kit DRC on {gds} wrote no result database (exit {p.returncode}): {log.strip()[-600:]}")
    rules = Counter()
    for db in dbs:
        root = ET.parse(db).getroot()
        for item in root.iter("item"):
            rules[item.find("category").text.strip("'")] += 1
    n = sum(rules.values())
    if n == 0 and ("Violations were detected" in log or "Failed" in log):
        raise SignoffError(f"kit DRC on {gds}: log reports violations but the database holds none; see log")
    return {"count": n, "rules": dict(rules), "run_dir": str(run_dir)}


def lvs_netlist(sim_netlist: Path | None = None, out: Path | None = None) -> Path:
    """The LVS form of the schematic: the xschem simulation netlist with the kit's device
    prefixes the KLayout deck's reader expects (M for sg13_hv_nmos, R for rppd, D for isolbox);
    nets, models and every W/L/ng/b/l/w value unchanged."""
    sim = Path(sim_netlist or NETDIR / f"{CELL}.spice")
    if not sim.is_file():
        raise SignoffError(f"{sim} missing: run `python -m blocks.element_sg13g2.schematic`")
    out = Path(out or NETDIR / f"{CELL}_klvs.spice")
    lines = []
    pref = {"sg13_hv_nmos": "M", "rppd": "R", "isolbox": "D"}
    for line in sim.read_text().splitlines():
        f = line.split()
        if f and f[0][:1].upper() == "X":
            model = next((x for x in f if x in pref), None)
            if model is None:
                raise SignoffError(f"{sim}: unexpected instance for LVS: {line}")
            line = pref[model] + f[0][1:] + line[len(f[0]):]
        lines.append(line)
    out.write_text("\n".join(lines) + "\n")
    return out


def magic_lvs_netlist(sim_netlist: Path | None = None, out: Path | None = None) -> Path:
    """LVS reference for Magic + netgen (the LVS of record): the xschem simulation netlist without
    the isolbox instance.  The kit's Magic extraction has no isolbox device: it separates the
    isolated p-well from the substrate (its substrate rule excludes dnwell = nBuLay 32/0), so the FET
    bulks form the net VB apart from RET, and the ISO pin is a net with no device terminal on either
    side (netgen: "1 disconnected pin" in both).  Every FET and rppd, net and value is kept."""
    sim = Path(sim_netlist or NETDIR / f"{CELL}.spice")
    if not sim.is_file():
        raise SignoffError(f"{sim} missing: run `python -m blocks.element_sg13g2.schematic`")
    lines = [ln for ln in sim.read_text().splitlines() if " isolbox " not in f" {ln} "]
    if len(lines) != len(sim.read_text().splitlines()) - 1:
        raise SignoffError(f"{sim}: expected exactly one isolbox instance")
    out = Path(out or NETDIR / f"{CELL}_mlvs.spice")
    out.write_text("\n".join(lines) + "\n")
    return out


def lvs(gds: Path, ref: Path | None = None, run_dir: Path | None = None, timeout: float = 600) -> dict:
    gds = Path(gds)
    ref = Path(ref or lvs_netlist())
    run_dir = Path(run_dir or gds.parent / f"lvs_{gds.stem}")
    shutil.rmtree(run_dir, ignore_errors=True)
    script = kit.kit_root() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    cmd = ["python3", str(script), f"--layout={gds}", f"--netlist={ref}", f"--run_dir={run_dir}",
           f"--topcell={CELL}"]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, env=_klayout_env(),
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SignoffError(f"kit LVS on {gds} did not finish within {timeout:.0f} s") from None
    log = p.stdout + p.stderr
    (gds.parent / f"{gds.stem}.lvs.log").write_text(log)
    ext = run_dir / f"{gds.stem}_extracted.cir"         # the kit script names results after the file
    db_file = run_dir / f"{gds.stem}.lvsdb"
    if not ext.is_file() or not db_file.is_file():
        raise SignoffError(f"kit LVS on {gds} wrote no extracted netlist/database (exit {p.returncode}): "
                           f"{log.strip()[-600:]}")
    res = compare_report(db_file)
    res.update(iso_tie(gds))
    kit_pass = "PASS (netlists match)" in log and "don't match" not in log
    # clean = the kit's comparison matches every device and net, the pins IN RET VB are the layout
    # nets of those names, and ISO (which the deck cannot see: its connectivity never joins nBuLay,
    # the isolbox's I terminal, to NWell) is checked as a drawn tie: the ISO-labelled ring is N+ tap
    # in NWell over the isolbox's nBuLay.  Any other port problem fails.
    res["kit_outcome_pass"] = kit_pass
    res["match"] = bool(res["circuit_match"] and not res["pin_problems"] and res["iso_tied"])
    res["extracted"] = str(ext)
    res["run_dir"] = str(run_dir)
    return res


def compare_report(db_file: Path) -> dict:
    """Cross-reference of the kit's LVS database (klayout.db): circuit status, unmatched nets and
    devices, and whether each schematic pin maps to a layout net of the same name."""
    import klayout.db as kdb
    l2n = kdb.LayoutVsSchematic()
    l2n.read(str(db_file))
    xref = l2n.xref()
    out = {"circuit_match": False, "unmatched_nets": [], "unmatched_devices": [], "pin_problems": []}
    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        if not a or not b or a.name.lower() != CELL or b.name.lower() != CELL:
            continue
        out["circuit_match"] = cp.status() == kdb.NetlistCrossReference.Match
        names = {}
        for np_ in xref.each_net_pair(cp):
            la, sb = np_.first(), np_.second()
            if np_.status() not in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning):
                out["unmatched_nets"].append((la.expanded_name() if la else None, sb.expanded_name() if sb else None))
            if sb is not None:
                names[sb.expanded_name().upper()] = la.expanded_name() if la else None
        for dp in xref.each_device_pair(cp):
            if dp.status() != kdb.NetlistCrossReference.Match:
                la, sb = dp.first(), dp.second()
                out["unmatched_devices"].append((la.expanded_name() if la else None, sb.expanded_name() if sb else None))
        for pin in ("IN", "RET", "VB"):
            if (names.get(pin) or "").upper() != pin:
                out["pin_problems"].append(f"schematic pin {pin} maps to layout net {names.get(pin)!r}")
        out["iso_layout_net"] = names.get("ISO")
    return out


def iso_tie(gds: Path) -> dict:
    """The drawn ISO tie: the metal1 shape carrying the ISO label contacts N+ tap (Activ without pSD)
    inside NWell, and that NWell overlaps the nBuLay of the isolation box."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    topc = ly.top_cell()

    def reg(a, b):
        li = ly.find_layer(a, b)
        return kdb.Region(topc.begin_shapes_rec(li)) if li is not None else kdb.Region()
    m1, cont, activ, psd, nwell, nbl = reg(8, 0), reg(6, 0), reg(1, 0), reg(14, 0), reg(31, 0), reg(32, 0)
    li = ly.find_layer(8, 25)
    pts = []
    if li is not None:
        for sh in topc.shapes(li).each():
            if sh.is_text() and sh.text.string == "ISO":
                pts.append(sh.text.trans.disp)
    if not pts:
        return {"iso_tied": False, "iso_why": "no ISO label on Metal1 text (8/25)"}
    m1_iso = kdb.Region()
    for poly in m1.merged().each():
        if any(poly.inside(kdb.Point(p.x, p.y)) for p in pts):
            m1_iso.insert(poly)
    ntap = activ.not_(psd).and_(nwell)
    tied = not cont.and_(m1_iso).and_(ntap).is_empty()
    over = not nwell.interacting(ntap.interacting(cont.and_(m1_iso))).and_(nbl).is_empty()
    return {"iso_tied": bool(tied and over),
            "iso_why": "" if tied and over else f"ISO metal1 contacts N+ tap in NWell: {tied}; that NWell over nBuLay: {over}"}


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--fault", default="")
    ap.add_argument("--no-drc", action="store_true")
    ap.add_argument("--no-lvs", action="store_true")
    a = ap.parse_args(argv)
    gds = build(a.fault)
    info = layout_info(gds)
    print(f"layout {gds}: {info['bbox_w_um']:.2f} x {info['bbox_h_um']:.2f} um = {info['area_mm2']:.4f} mm^2")
    ok = True
    if not a.no_drc:
        d = drc(gds)
        print(f"DRC: {d['count']} violations {d['rules']}")
        ok &= d["count"] == 0
    if not a.no_lvs:
        netlist()
        r = lvs(gds)
        print(f"LVS: {'clean' if r['match'] else 'FAILED'} {r}")
        ok &= r["match"]
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
