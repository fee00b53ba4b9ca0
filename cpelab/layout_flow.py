"""Release 3 layout flow for `cpe_element`: generate, DRC (Magic and KLayout), LVS, PEX, structure.

Every tool call has a timeout; Magic and netgen exit 0 on failure, so their reports are parsed.
All output goes to build/element/layout/ (or to a caller's work folder).

    build_layout()                  -> Path of build/element/layout/cpe_element.gds
    run_drc_magic(gds)              -> int  (Magic, drc(full) style, `drc list count total`)
    run_drc_klayout(gds)            -> int  (kit deck sky130A_mr.drc, feol/beol/offgrid)
    run_lvs(gds, schematic=None)    -> dict (Magic extraction + netgen with the kit setup)
    run_pex(gds, mode='c'|'rc')     -> Path of an extracted `cpe_element` subckt (IN RET VB DNW)
    check_structure(gds)            -> list of problems ([] = pass)
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
import time
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db

from . import layout as lay
from .sizing import element_sizing, Sizing

ROOT = lay.ROOT
OUT = lay.OUT
TOP = lay.TOP


class FlowError(RuntimeError):
    pass


def pdk() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def magicrc() -> Path:
    return pdk() / "libs.tech/magic/sky130A.magicrc"


def netgen_setup() -> Path:
    return pdk() / "libs.tech/netgen/sky130A_setup.tcl"


def klayout_deck() -> Path:
    return pdk() / "libs.tech/klayout/drc/sky130A_mr.drc"


def _run(cmd, cwd: Path, timeout: float, log: Path) -> str:
    t0 = time.time()
    try:
        p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as e:
        raise FlowError(f"{cmd[0]} timed out after {timeout} s (log {log})") from e
    except FileNotFoundError as e:
        raise FlowError(f"{cmd[0]} not on PATH") from e
    log.write_text(p.stdout + f"\n# rc={p.returncode} wall={time.time() - t0:.1f}s\n")
    return p.stdout


def magic(script: str, cwd: Path, name: str, timeout: float = 600) -> str:
    cwd = Path(cwd).resolve()       # the script path is handed to Magic, which runs inside cwd
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = cwd / f"{name}.tcl"
    tcl.write_text(script)
    return _run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(tcl)],
                cwd, timeout, cwd / f"{name}.log")


def _flat_top(gds: Path) -> str:
    """Magic Tcl: read the GDS, flatten the top cell in place, make its labels ports."""
    return f"""drc off
gds read {gds}
load {TOP}
select top cell
flatten {TOP}_flat
load {TOP}_flat
cellname delete {TOP}
cellname rename {TOP}_flat {TOP}
load {TOP}
select top cell
port makeall
"""


# ---------------------------------------------------------------------------------------------
# generation
# ---------------------------------------------------------------------------------------------

STYLE = "rows"     # "rows" (multi-finger rows, compact) or "columns" (one-finger units)


def generate_devices(devdir: Path | None = None, s: Sizing | None = None, style: str = STYLE) -> Path:
    devdir = devdir or OUT / "devices"
    if devdir.exists():
        shutil.rmtree(devdir)
    devdir.mkdir(parents=True)
    log = magic(lay.gen_script(devdir, s, style), devdir, "gen_devices", timeout=300)
    missing = [n for n in lay.specs_for(s, style) if not (devdir / f"{n}.gds").is_file()]
    if missing or "Device bounding box" not in log:
        raise FlowError(f"Magic device generation failed ({missing}); see {devdir}/gen_devices.log")
    return devdir


def build_layout(out_gds: Path | None = None, s: Sizing | None = None, style: str = STYLE) -> Path:
    s = s or element_sizing()
    devdir = generate_devices(None, s, style)
    info = (lay.build_layout_rows if style == "rows" else lay.build_layout)(out_gds, s, devdir)
    (OUT / "layout_info.txt").write_text(
        "\n".join(f"{k}: {v}" for k, v in info.items()) + "\n")
    return info["gds"]


def build_into(out_gds: Path, s: Sizing | None = None, style: str = STYLE) -> Path:
    """Generate the devices next to `out_gds` (in devices/) and build the layout there."""
    out_gds = Path(out_gds)
    s = s or element_sizing()
    devdir = generate_devices(out_gds.parent / "devices", s, style)
    return (lay.build_layout_rows if style == "rows" else lay.build_layout)(out_gds, s, devdir)["gds"]


def bbox_area_mm2(gds: Path) -> float:
    ly = db.Layout(); ly.read(str(gds))
    b = ly.cell(TOP).dbbox()
    return b.width() * b.height() / 1e6


# ---------------------------------------------------------------------------------------------
# DRC
# ---------------------------------------------------------------------------------------------

def run_drc_magic(gds: Path, work: Path | None = None, timeout: float = 900) -> int:
    gds = Path(gds).resolve()
    work = work or gds.parent / "drc_magic"
    script = f"""
drc off
gds read {gds}
load {TOP}
select top cell
drc style drc(full)
drc euclidean on
drc on
drc check
drc catchup
set n [drc list count total]
puts "DRCCOUNT $n"
set fp [open drc_why.txt w]
foreach {{why boxes}} [drc listall why] {{ puts $fp "$why: [llength $boxes]" }}
close $fp
quit -noprompt
"""
    out = magic(script, work, "drc", timeout)
    m = re.search(r"DRCCOUNT\s+(\d+)", out)
    if not m:
        m2 = re.search(r"Total DRC errors found:\s*(\d+)", out)
        if m2:
            return int(m2.group(1))
        raise FlowError(f"Magic DRC gave no count; see {work}/drc.log")
    return int(m.group(1))


def run_drc_klayout(gds: Path, work: Path | None = None, timeout: float = 1800) -> int:
    gds = Path(gds).resolve()
    work = work or gds.parent / "drc_klayout"
    work.mkdir(parents=True, exist_ok=True)
    rpt = work / "klayout_drc.lyrdb"
    if rpt.exists():
        rpt.unlink()
    _run(["klayout", "-b", "-r", str(klayout_deck()), "-rd", f"input={gds}", "-rd", f"report={rpt}",
          "-rd", f"topcell={TOP}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"],
         work, timeout, work / "klayout_drc.log")
    if not rpt.is_file():
        raise FlowError(f"KLayout DRC wrote no report; see {work}/klayout_drc.log")
    root = ET.parse(rpt).getroot()
    items = root.find("items")
    n = 0 if items is None else len(items.findall("item"))
    cats = {}
    if items is not None:
        for it in items.findall("item"):
            c = it.findtext("category")
            cats[c] = cats.get(c, 0) + 1
    (work / "klayout_drc_summary.txt").write_text("\n".join(f"{k}: {v}" for k, v in cats.items()) + "\n")
    return n


# ---------------------------------------------------------------------------------------------
# extraction, LVS
# ---------------------------------------------------------------------------------------------

def extract(gds: Path, work: Path, timeout: float = 900) -> Path:
    """Magic extraction (separate run) of the flattened top cell -> work/cpe_element.spice."""
    gds = Path(gds).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for f in work.glob("*.ext"):
        f.unlink()
    script = _flat_top(gds) + f"""
extract all
ext2spice lvs
ext2spice -o {TOP}.spice
quit -noprompt
"""
    magic(script, work, "extract", timeout)
    sp = work / f"{TOP}.spice"
    if not sp.is_file():
        raise FlowError(f"Magic extraction wrote no netlist; see {work}/extract.log")
    return sp


def own_schematic(path: Path | None = None, s: Sizing | None = None) -> Path:
    """LVS netlist written from the sizing (fallback while the xschem netlist is absent)."""
    s = s or element_sizing()
    path = path or OUT / "cpe_element_sizing_lvs.spice"
    lines = [f".subckt {TOP} IN RET VB DNW"]
    for r in s.res:
        a, b = ("IN", "RET") if r.name == "Rp" else ("IN", "g" + r.name[1:])
        nodes = [a] + [f"{r.name}_n{i}" for i in range(1, r.nseg)] + [b]
        for i in range(r.nseg):
            lines.append(f"X{r.name}_{i} {nodes[i]} {nodes[i+1]} RET sky130_fd_pr__res_xhigh_po_0p35 "
                         f"L={r.l:.2f} mult=1 m=1")
    for c in s.caps:
        g = "IN" if c.name == "Cp" else "g" + c.name[1:]
        lines.append(f"XM{c.name} RET {g} RET VB sky130_fd_pr__nfet_g5v0d10v5 L={c.l:.2f} W={c.w:.2f} "
                     f"nf=1 mult={c.nf} m={c.nf}")
    lines.append(".ends")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def schematic_netlist(source: str = "sizing") -> Path:
    """xschem LVS netlist of cpe_element.

    source='sizing': the schematic written by cpelab.element_schematic from the current sizing into
    build/element/layout/sch_*/ and netlisted by xschem (tracks a sizing change, as the layout does);
    source='repo': the committed reference/element/cpe_element.sch;
    source='own': a netlist written here from the sizing (no xschem; fallback).
    """
    from . import netlist
    if source == "own":
        return own_schematic()
    if source == "repo":
        return Path(netlist.element_netlist(lvs=True))
    from . import element_schematic
    # a folder per call: graders run in parallel (lab 03 proofs) and must not share one file
    OUT.mkdir(parents=True, exist_ok=True)
    d = Path(tempfile.mkdtemp(prefix="sch_", dir=OUT))
    sch, _ = element_schematic.write(d)
    return Path(netlist.element_netlist(lvs=True, sch=sch, out_dir=d))


def netlist_body(path: Path) -> list[str]:
    """Device lines of a netlist, for comparing two schematics' netlists."""
    return [ln.strip() for ln in Path(path).read_text().splitlines()
            if ln.strip() and not ln.startswith("*")]


KIT_CELLS = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__res_xhigh_po_0p35"}


def parse_netgen(text: str) -> dict:
    res = {
        "match_unique": "Circuits match uniquely" in text,
        "property_errors": "Property errors were found" in text,
        "pin_mismatch": bool(re.search(r"(?i)pin matching failed|Top level cell failed pin matching|"
                                       r"cells have no pins|mismatch in number of pins", text)),
        "netlists_match": bool(re.search(r"Netlists match", text)) and "do not match" not in text,
        "blackbox": any(c not in KIT_CELLS for c in re.findall(
            r"(?i)cell (\S+) (?:and Circuit 2 cell \S+ )?(?:are|is a) (?:black boxes|placeholder)", text)),
    }
    res["lines"] = [ln.strip() for ln in text.splitlines()
                    if re.search(r"(?i)circuits match|property errors|netlists|pin|black", ln)][:30]
    res["pass"] = (res["match_unique"] and not res["property_errors"] and not res["pin_mismatch"]
                   and not res["blackbox"])
    return res


def run_lvs(gds: Path, schematic: Path | None = None, work: Path | None = None,
            timeout: float = 900) -> dict:
    gds = Path(gds).resolve()
    work = work or gds.parent / "lvs"
    lay_sp = extract(gds, work, timeout)
    sch = Path(schematic or schematic_netlist()).resolve()
    rpt = work / "lvs_report.txt"
    if rpt.exists():
        rpt.unlink()
    out = _run(["netgen", "-batch", "lvs", f"{lay_sp} {TOP}", f"{sch} {TOP}", str(netgen_setup()),
                str(rpt)], work, timeout, work / "netgen.log")
    text = (rpt.read_text() if rpt.is_file() else "") + "\n" + out
    res = parse_netgen(text)
    res.update(layout_netlist=lay_sp, schematic=sch, report=rpt)
    return res


# ---------------------------------------------------------------------------------------------
# PEX
# ---------------------------------------------------------------------------------------------

def run_pex(gds: Path, mode: str = "c", work: Path | None = None, timeout: float = 1800) -> Path:
    """Parasitic extraction: mode 'c' (coupling + ground C) or 'rc' (R and C, extresist)."""
    if mode not in ("c", "rc"):
        raise ValueError("mode is 'c' or 'rc'")
    gds = Path(gds).resolve()
    work = work or gds.parent / f"pex_{mode}"
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{TOP}_{mode}.pex.spice"
    if out.exists():
        out.unlink()
    rc = mode == "rc"
    includes = ""
    if rc:
        # Mesh only the signal nets (IN, gate nodes, resistor joints): the RET/VB/DNW planes are
        # large, carry no signal current and take Magic tens of minutes to mesh.
        cnet = run_pex(gds, "c", work / "c_pass", timeout)
        names = set()
        for ln in cnet.read_text().splitlines():
            if ln.startswith("X"):
                names.update(ln.split()[1:-1] if "nfet" not in ln else [ln.split()[2]])
        names = sorted(n for n in names if "=" not in n and n not in ("RET", "VB", "DNW")
                       and not n.startswith("sky130"))
        includes = "\n".join(f"extresist include {n}" for n in names)
    script = _flat_top(gds) + f"""
extract do capacitance
extract do coupling
{"extract do resistance" if rc else ""}
extract all
{"ext2sim labels on" if rc else ""}
{"ext2sim" if rc else ""}
{"extresist tolerance 10" if rc else ""}
{includes}
{"extresist all" if rc else ""}
ext2spice lvs
ext2spice cthresh 0
{"ext2spice extresist on" if rc else ""}
ext2spice -o {out.name}
quit -noprompt
"""
    magic(script, work, f"pex_{mode}", timeout)
    if not out.is_file():
        raise FlowError(f"PEX wrote no netlist; see {work}/pex_{mode}.log")
    text = out.read_text()
    m = re.search(rf"(?im)^\.subckt\s+{TOP}\s+(.*)$", text)
    if not m:
        raise FlowError(f"PEX netlist has no {TOP} subckt")
    pins = m.group(1).split()
    if sorted(pins) != sorted(lay.PINS):
        raise FlowError(f"PEX subckt pins {pins} are not {lay.PINS}")
    if pins != list(lay.PINS):
        text = text.replace(m.group(0), f".subckt {TOP} {' '.join(lay.PINS)}", 1)
        out.write_text(text)
    return out


# ---------------------------------------------------------------------------------------------
# structure check
# ---------------------------------------------------------------------------------------------

def check_structure(gds: Path) -> list[str]:
    """Deep n-well covers every gate-capacitor gate; a closed p-tap ring encloses the element."""
    ly = db.Layout(); ly.read(str(gds))
    top = ly.cell(TOP)
    if top is None:
        return [f"no top cell {TOP}"]
    def R(name):
        return db.Region(top.begin_shapes_rec(ly.layer(*lay.L[name]))).merged()
    problems = []
    poly, diff, dnw, tap, psdm = R("poly"), R("diff"), R("dnwell"), R("tap"), R("psdm")
    nsdm, hvi = R("nsdm"), R("hvi")
    gates = poly & diff                     # MOS gates = the gate capacitors (resistors have no diff)
    if gates.is_empty():
        problems.append("no gate-capacitor gates found")
    outside = gates - dnw
    if not outside.is_empty():
        problems.append(f"{outside.count()} gate area(s) not covered by deep n-well "
                        f"({outside.area() / 1e6:.1f} um^2)")
    # guard ring: a p-tap polygon with a hole that contains every other shape of the element
    ptap = (tap & psdm).merged()
    allshapes = db.Region(top.begin_shapes_rec(ly.layer(*lay.L["poly"])))
    for k in ("diff", "dnwell", "nwell", "met1", "met2"):
        allshapes += db.Region(top.begin_shapes_rec(ly.layer(*lay.L[k])))
    content = allshapes - ptap
    ring_ok = False
    for p in ptap.each():
        for h in range(p.holes()):
            hole = db.Region(db.Polygon(list(p.each_point_hole(h))))
            rest = content - db.Region(p) - hole
            if rest.is_empty() and not (content & hole).is_empty():
                ring_ok = True
                break
        if ring_ok:
            break
    if not ring_ok:
        problems.append("no closed p-tap guard ring encloses the element")
    return problems


# ---------------------------------------------------------------------------------------------
# command line: python -m cpelab.layout_flow {build,drc,lvs,pex,signoff} [--pex c|rc] [--sch sizing|repo|own]
# ---------------------------------------------------------------------------------------------

def signoff(pex: str | None = "c", sch_source: str = "sizing", gds: Path | None = None) -> dict:
    """Build (unless gds given), run both DRC decks, LVS, structure check and PEX; write
    build/element/layout/signoff.txt. Returns the summary; 'pass' is the overall verdict."""
    from concurrent.futures import ThreadPoolExecutor
    t = {}
    t0 = time.time()
    gds = Path(gds) if gds else build_layout()
    t["build_s"] = time.time() - t0
    sch = schematic_netlist(sch_source)

    def timed(fn, *a):
        t1 = time.time()
        r = fn(*a)
        return r, time.time() - t1
    with ThreadPoolExecutor(3) as ex:
        fm = ex.submit(timed, run_drc_magic, gds)
        fk = ex.submit(timed, run_drc_klayout, gds)
        fl = ex.submit(timed, run_lvs, gds, sch)
        (dm, t["drc_magic_s"]), (dk, t["drc_klayout_s"]), (lv, t["lvs_s"]) = fm.result(), fk.result(), fl.result()
    st = check_structure(gds)
    res = {"gds": str(gds), "area_mm2": round(bbox_area_mm2(gds), 5), "drc_magic": dm, "drc_klayout": dk,
           "lvs_pass": lv["pass"], "lvs_lines": [ln for ln in lv["lines"] if "match" in ln.lower()][-2:],
           "schematic": str(sch), "structure": st or "ok"}
    if pex:
        t1 = time.time()
        res["pex"] = str(run_pex(gds, pex))
        t[f"pex_{pex}_s"] = time.time() - t1
    res["times_s"] = {k: round(v, 1) for k, v in t.items()}
    res["pass"] = dm == 0 and dk == 0 and lv["pass"] and not st
    (OUT / "signoff.txt").write_text("\n".join(f"{k}: {v}" for k, v in res.items()) + "\n")
    return res


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="cpe_element layout flow")
    ap.add_argument("step", choices=["build", "drc", "lvs", "pex", "structure", "signoff"])
    ap.add_argument("--gds", type=Path, default=None)
    ap.add_argument("--pex", choices=["c", "rc", "none"], default="c")
    ap.add_argument("--sch", choices=["sizing", "repo", "own"], default="sizing")
    a = ap.parse_args(argv)
    gds = a.gds or OUT / f"{TOP}.gds"
    if a.step == "build":
        print(build_layout()); print((OUT / "layout_info.txt").read_text()); return 0
    if a.step == "drc":
        m, k = run_drc_magic(gds), run_drc_klayout(gds)
        print(f"DRC Magic drc(full): {m} errors; KLayout sky130A_mr.drc feol/beol/offgrid: {k} errors")
        return 0 if m == 0 and k == 0 else 1
    if a.step == "lvs":
        r = run_lvs(gds, schematic_netlist(a.sch))
        print("\n".join(r["lines"][-4:])); print("LVS", "PASS" if r["pass"] else "FAIL", r["report"])
        return 0 if r["pass"] else 1
    if a.step == "pex":
        print(run_pex(gds, "c" if a.pex == "none" else a.pex)); return 0
    if a.step == "structure":
        p = check_structure(gds); print(p or "structure ok"); return 1 if p else 0
    r = signoff(None if a.pex == "none" else a.pex, a.sch, a.gds)
    print((OUT / "signoff.txt").read_text())
    return 0 if r["pass"] else 1


if __name__ == "__main__":
    raise SystemExit(main())
