"""LVS: Magic extraction (flow/magic/extract.tcl) + netgen with the kit setup (flow/netgen/lvs.tcl),
and our own comparison of devices per model and size.

netgen's "Circuits match uniquely" merges parallel devices (adding W) and series resistors (adding
L) before it compares, and tolerates e.g. one missing finger of a parallel device or a slightly
narrower W on every finger as long as the merged devices still pair up.  `compare_devices` therefore
reads both netlists itself:
  - totals per model and L: sum of W x m (FETs) and sum of L x m (resistors, no W parameter);
  - with `exact=True` also the count of devices per (model, W per finger, L): one finger missing,
    one segment missing or a finger of another size is a difference.
A difference fails the LVS verdict (`pass`) and is listed under `devices`.
"""
from __future__ import annotations

import re
from collections import Counter, defaultdict
from pathlib import Path

from . import tools
from .tools import FlowError


def extract(gds: Path, top: str, work: Path, timeout: float = 900, kit: str = tools.DEFAULT_KIT,
            script: str = "extract.tcl") -> Path:
    """Magic extraction (own process) of the flattened top cell -> work/<top>.spice
    (script="extract_hier.tcl": the hierarchy kept, standard cells as subcircuits)."""
    gds = Path(gds).resolve()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for f in work.glob("*.ext"):
        f.unlink()
    tools.magic(script, work, {"CELL": top, "GDS": gds}, timeout, kit=kit)
    sp = work / f"{top}.spice"
    if not sp.is_file():
        raise FlowError(f"Magic extraction wrote no netlist; see {work}/extract.log")
    return sp


def parse_netgen(text: str, kit_cells: tuple = ()) -> dict:
    res = {
        "match_unique": "Circuits match uniquely" in text,
        "property_errors": "Property errors were found" in text,
        "pin_mismatch": bool(re.search(r"(?i)pin matching failed|Top level cell failed pin matching|"
                                       r"cells have no pins|mismatch in number of pins", text)),
        "netlists_match": bool(re.search(r"Netlists match", text)) and "do not match" not in text,
        "blackbox": any(c not in kit_cells for c in re.findall(
            r"(?i)cell (\S+) (?:and Circuit 2 cell \S+ )?(?:are|is a) (?:black boxes|placeholder)", text)),
    }
    res["lines"] = [ln.strip() for ln in text.splitlines()
                    if re.search(r"(?i)circuits match|property errors|netlists|pin|black", ln)][:30]
    res["pass"] = (res["match_unique"] and not res["property_errors"] and not res["pin_mismatch"]
                   and not res["blackbox"])
    return res


def _num(v: str) -> float:
    v = v.strip().lower()
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    for s in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if v.endswith(s):
            return float(v[:-len(s)]) * scale[s]
    return float(v)


def _subckts(path: Path) -> dict:
    """{subckt name (lower case): [instance lines]} of a netlist file ("+" lines joined)."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subs, cur = {}, None
    for ln in lines:
        s = ln.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            cur = subs.setdefault(low.split()[1], [])
            continue
        if low.startswith(".ends"):
            cur = None
            continue
        if cur is not None and s and s[0] in "Xx":
            cur.append(s)
    return subs


def device_table(path: Path, top: str, models: tuple, flat: bool = False) -> list[dict]:
    """Instances of the kit `models` inside subckt `top`: model, W, L, nf, m (one dict each).
    flat=True also counts the devices of every sub-circuit instance whose definition is in the same
    file (recursively, multiplied by the instance's m): a multi-cell top whose schematic instances
    the blocks' subcircuits (blocks/selftest).  `models` (kit devices, the hd cells compared at their
    own level) are never expanded."""
    subs = _subckts(path)
    low_models = {m.lower() for m in models}
    out = []

    def walk(name: str, mult: int, depth: int):
        if depth > 20:
            raise FlowError(f"{path}: subcircuit nesting deeper than 20 at {name}")
        for s in subs.get(name, []):
            toks = s.split()
            model = next((t for t in toks[1:] if "=" not in t and t.lower() in low_models), None)
            p = {k.lower(): v for k, v in (t.split("=", 1) for t in toks if "=" in t)}
            m = int(_num(p.get("m", p.get("mult", "1"))))
            if model is None:
                sub = next((t.lower() for t in reversed(toks[1:]) if "=" not in t), None)
                if flat and sub in subs and sub not in low_models:
                    walk(sub, mult * m, depth + 1)
                continue
            out.append({"model": model.lower(), "w": _num(p["w"]) if "w" in p else None,
                        "l": _num(p.get("l", "0")),
                        "nf": int(_num(p.get("nf", p.get("ng", "1")))),    # ng: the SG13G2 FETs' finger count
                        "m": m * mult})
    walk(top.lower(), 1, 0)
    return out


def summarize(devs: list[dict]) -> dict:
    """{model: {"count": fingers x m, "w_total": sum W m, "l_total": sum L m (no-W devices),
    "sizes": Counter((W per finger, L) -> fingers x m)}}."""
    s: dict = defaultdict(lambda: {"count": 0, "w_total": 0.0, "l_total": 0.0, "sizes": Counter(),
                                   "w_by_l": defaultdict(float)})
    for d in devs:
        e = s[d["model"]]
        n = d["nf"] * d["m"]
        e["count"] += n
        if d["w"] is not None:
            e["w_total"] += d["w"] * d["m"]
            e["w_by_l"][round(d["l"], 2)] += d["w"] * d["m"]
            e["sizes"][(round(d["w"] / d["nf"], 2), round(d["l"], 2))] += n
        else:
            e["l_total"] += d["l"] * d["m"]
            e["sizes"][(None, round(d["l"], 2))] += n
    return dict(s)


def compare_devices(layout: Path, schematic: Path, top: str, models: tuple, exact: bool = True,
                    flat: bool = False) -> list[str]:
    """Differences in devices between the extracted and the schematic netlist ([] = equal)."""
    a = summarize(device_table(layout, top, models, flat))
    b = summarize(device_table(schematic, top, models, flat))
    probs = []
    for m in sorted(set(a) | set(b)):
        x, y = a.get(m), b.get(m)
        if x is None or y is None:
            probs.append(f"{m}: only in the {'schematic' if x is None else 'layout'}")
            continue
        for l in sorted(set(x["w_by_l"]) | set(y["w_by_l"])):
            wx, wy = x["w_by_l"].get(l, 0.0), y["w_by_l"].get(l, 0.0)
            if abs(wx - wy) > 0.005:
                probs.append(f"{m} L={l:g}: total W x m {wx:.2f} um in the layout, {wy:.2f} um in the schematic")
        if abs(x["l_total"] - y["l_total"]) > 0.005:
            probs.append(f"{m}: total L x m {x['l_total']:.2f} um in the layout, {y['l_total']:.2f} um in the schematic")
        if exact:
            if x["count"] != y["count"]:
                probs.append(f"{m}: {x['count']} devices (fingers x m) in the layout, {y['count']} in the schematic")
            for k in sorted(set(x["sizes"]) | set(y["sizes"]), key=str):
                if x["sizes"].get(k, 0) != y["sizes"].get(k, 0):
                    w, l = k
                    probs.append(f"{m} {'' if w is None else f'W={w:g} '}L={l:g}: {x['sizes'].get(k, 0)} in the "
                                 f"layout, {y['sizes'].get(k, 0)} in the schematic")
    return probs


def netgen_lvs(lay_sp: Path, sch: Path, top: str, work: Path, models: tuple, timeout: float = 900,
               exact: bool = True, kit: str = tools.DEFAULT_KIT, flat: bool = False) -> dict:
    """netgen on two netlists + the device comparison; the verdict dict (see parse_netgen)."""
    work = Path(work)
    rpt = work / "lvs_report.txt"
    if rpt.exists():
        rpt.unlink()
    out = tools.netgen("lvs.tcl", work, {"CELL": top, "LAYOUT": Path(lay_sp).resolve(),
                                         "SCHEMATIC": Path(sch).resolve(), "SETUP": tools.netgen_setup(kit),
                                         "REPORT": rpt}, timeout)
    text = (rpt.read_text() if rpt.is_file() else "") + "\n" + out
    res = parse_netgen(text, models)
    res["devices"] = compare_devices(lay_sp, sch, top, models, exact, flat)
    res["netgen_pass"] = res["pass"]
    res["pass"] = res["pass"] and not res["devices"]
    res.update(layout_netlist=Path(lay_sp), schematic=Path(sch), report=rpt)
    return res


def run_lvs(gds: Path, sch: Path, top: str, models: tuple, work: Path | None = None, timeout: float = 900,
            exact: bool = True, kit: str = tools.DEFAULT_KIT, script: str = "extract.tcl",
            flat: bool = False) -> dict:
    gds = Path(gds).resolve()
    work = Path(work or gds.parent / "lvs")
    lay_sp = extract(gds, top, work, timeout, kit, script)
    return netgen_lvs(lay_sp, Path(sch).resolve(), top, work, models, timeout, exact, kit, flat)
