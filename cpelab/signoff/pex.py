"""Parasitic extraction (flow/magic/pex.tcl): C-only (ground + coupling) or R+C (extresist), and the
netlist a bench can include in place of the schematic (pins in the schematic's order; a pin that
the layout merged into another pin is restored by a wrapper, see `wrap_merged`)."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import tools
from .tools import FlowError


def run_pex(gds: Path, top: str, pins: tuple, mode: str = "c", work: Path | None = None,
            timeout: float = 1800, planes: tuple = (), kit: str = tools.DEFAULT_KIT) -> Path:
    """mode 'c' (coupling + ground C) or 'rc' (R and C).  For 'rc' the nets to mesh are the signal
    nets of a C-only pass, without `planes` (big supply/bulk planes: no signal current, and Magic
    takes tens of minutes to mesh them).  Returns work/<top>_<mode>.pex.spice with `.subckt top pins`."""
    if mode not in ("c", "rc"):
        raise ValueError("mode is 'c' or 'rc'")
    gds = Path(gds).resolve()
    work = Path(work or gds.parent / f"pex_{mode}")
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{top}_{mode}.pex.spice"
    if out.exists():
        out.unlink()
    env = {"CELL": top, "GDS": gds, "MODE": mode, "OUT": out.name}
    if mode == "rc":
        cnet = run_pex(gds, top, pins, "c", work / "c_pass", timeout, planes, kit)
        names = set()
        for ln in cnet.read_text().splitlines():
            if ln.startswith("X"):
                names.update(ln.split()[1:-1] if "fet" not in ln else [ln.split()[2]])
        env["EXTRESIST_NETS"] = " ".join(sorted(n for n in names if "=" not in n and n not in planes
                                                and not n.startswith("sky130")))
    tools.magic("pex.tcl", work, env, timeout, log=f"pex_{mode}.log", kit=kit)
    if not out.is_file():
        raise FlowError(f"PEX wrote no netlist; see {work}/pex_{mode}.log")
    text = out.read_text()
    m = re.search(rf"(?im)^\.subckt\s+{top}\s+(.*)$", text)
    if not m:
        raise FlowError(f"PEX netlist has no {top} subckt")
    got = m.group(1).split()
    if sorted(got) != sorted(pins):
        raise FlowError(f"PEX subckt pins {got} are not {list(pins)}")
    if got != list(pins):
        out.write_text(text.replace(m.group(0), f".subckt {top} {' '.join(pins)}", 1))
    return out


@dataclass
class Extracted:
    path: Path                     # netlist with `.subckt top pins` (schematic order)
    mode: str
    raw: Path                      # Magic's netlist as written
    merged: dict = field(default_factory=dict)   # missing pin -> the pin it is one net with


def _equivs(ext: Path) -> list[tuple[str, str]]:
    if not ext.is_file():
        return []
    return re.findall(r'^equiv\s+"([^"]+)"\s+"([^"]+)"', ext.read_text(), re.M)


def wrap_merged(raw: Path, ext: Path, top: str, pins: tuple) -> Extracted | None:
    """If the extracted subckt lacks pins that Magic merged into another pin, write a wrapper
    subckt with all pins (a 0 V source per merge, exactly as the layout joins them; Magic's `equiv`
    records in the .ext file say which).  None if nothing is missing."""
    text = raw.read_text()
    m = re.search(rf"(?im)^\.subckt\s+{top}\s+(.*)$", text)
    if not m:
        raise FlowError(f"{raw}: no {top} subckt")
    got = m.group(1).split()
    missing = [p for p in pins if p not in got]
    if not missing:
        return None
    groups: dict[str, set] = {}
    for a, b in _equivs(ext):
        g = groups.get(a, {a}) | groups.get(b, {b})
        for n in g:
            groups[n] = g
    merged = {}
    for p in missing:
        partner = next((q for q in got if q in groups.get(p, set())), None)
        if partner is None:
            raise FlowError(f"{raw}: pin {p} absent from the extracted subckt and not merged "
                            f"with another pin (is it labelled?)")
        merged[p] = partner
    inner = f"{top}_layout"
    out = raw.with_name(raw.stem + ".bench.spice")
    lines = [text.replace(m.group(0), f".subckt {inner} {' '.join(got)}", 1), "",
             "* wrapper (cpelab.signoff.pex): the layout joins " +
             ", ".join(f"{p} to {q}" for p, q in merged.items()),
             f".subckt {top} {' '.join(pins)}",
             f"Xlayout {' '.join(got)} {inner}"]
    lines += [f"Vmerged_{p}_{q} {p} {q} 0" for p, q in merged.items()]
    lines += [".ends", ""]
    out.write_text("\n".join(lines))
    return Extracted(out, "", raw, merged)


def extract_for_bench(gds: Path, top: str, pins: tuple, mode: str = "c", work: Path | None = None,
                      planes: tuple = (), kit: str = tools.DEFAULT_KIT) -> Extracted:
    """Extracted netlist of `gds` ready for a bench ($DUT), pins restored if the layout merged some."""
    gds = Path(gds).resolve()
    work = Path(work or gds.parent / f"pex_{mode}").resolve()
    raw = work / f"{top}_{mode}.pex.spice"
    try:
        return Extracted(run_pex(gds, top, pins, mode, work, planes=planes, kit=kit), mode, raw)
    except FlowError:
        if not raw.is_file():
            raise
        w = wrap_merged(raw, work / f"{top}.ext", top, pins)
        if w is None:
            raise
        w.mode = mode
        return w
