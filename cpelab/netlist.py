"""Netlist an xschem schematic headless with the kit's xschemrc (any block).

`netlist_schematic(sch, out_dir, lvs=False)` -> simulation netlist (junction areas as/ad/ps/pd from
the kit symbol's layout formulas); `lvs=True` -> the symbols' lvs_format (real kit device names,
W/L/nf/m only, for netgen against Magic's extraction).  `cached_netlist()` re-netlists only when the
schematic or symbol is newer.  `ideal_elements()` lists lines that are not kit devices.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from .spice import BUILD, ROOT, SimulationError, pdk_root

TIMEOUT = 120


class NetlistError(SimulationError):
    """xschem is missing, failed, or wrote no subcircuit."""


def xschemrc() -> Path:
    return pdk_root() / "sky130A/libs.tech/xschem/xschemrc"


def netlist_schematic(sch: Path, out_dir: Path, *, lvs: bool = False, name: str | None = None,
                      timeout: float = TIMEOUT) -> Path:
    """Netlist `sch` (its .sym, if any, beside it fixes the pin order) as a subcircuit."""
    exe = shutil.which("xschem")
    if not exe:
        raise NetlistError("xschem is not on PATH: install xschem to netlist the schematic")
    sch = Path(sch).resolve()
    if not sch.is_file():
        raise NetlistError(f"schematic not found: {sch}")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    name = name or (sch.stem + ("_lvs" if lvs else "") + ".spice")
    target = out_dir / name
    # netlist into a private folder and move the result into place in one step, so a bench that
    # is reading the previous netlist in parallel never sees a missing or half-written file
    tmp = Path(tempfile.mkdtemp(prefix=".xschem_", dir=out_dir))
    try:
        made = tmp / name
        tcl = ("set lvs_netlist 1; " if lvs else "set lvs_netlist 0; ") + "set top_is_subckt 1"
        cmd = [exe, "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc()), "--tcl", tcl,
               "-o", str(tmp.resolve()), "-N", name, str(sch)]
        try:
            proc = subprocess.run(cmd, cwd=sch.parent, capture_output=True, text=True, timeout=timeout,
                                  stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise NetlistError(f"{sch}: xschem did not finish within {timeout:.0f} s") from None
        log = proc.stdout + proc.stderr
        logf = out_dir / (Path(name).stem + ".xschem.log")
        logf.write_text(log)
        if not made.is_file() or ".subckt" not in made.read_text().lower():
            raise NetlistError(f"{sch}: xschem wrote no subcircuit netlist (exit {proc.returncode}); log: {logf}")
        bad = [ln for ln in log.splitlines() if re.search(r"error|not found|cannot", ln, re.I)]
        if bad:
            raise NetlistError(f"{sch}: xschem: {bad[0].strip()}")
        body = [ln for ln in made.read_text().splitlines() if ln.strip() and ln.strip()[0] not in "*.+"]
        if not body:
            raise NetlistError(f"{sch}: the netlist xschem wrote holds no device (not a schematic, or empty)")
        os.replace(made, target)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return target


def cached_netlist(sch: Path, out_dir: Path, lvs: bool = False) -> Path:
    """Netlist of `sch` into out_dir/<cell>[_lvs].spice, regenerated when the schematic or symbol
    is newer than it (or it was netlisted from another schematic)."""
    sch, out_dir = Path(sch), Path(out_dir)
    target = out_dir / (f"{sch.stem}_lvs.spice" if lvs else f"{sch.stem}.spice")
    srcs = [p for p in (sch, sch.with_suffix(".sym")) if p.is_file()]
    if target.is_file() and srcs and all(p.stat().st_mtime < target.stat().st_mtime for p in srcs) \
            and f"** sch_path: {sch.resolve()}" in target.read_text():
        return target
    return netlist_schematic(sch, out_dir, lvs=lvs, name=target.name)


def ideal_elements(netlist_text: str, kit_devices: tuple) -> list[str]:
    """Lines of a netlist that are not instances (X lines) of `kit_devices` (the block's allowed kit
    devices) or comments/controls: ideal elements, other subcircuits, model cards."""
    bad, lines = [], []
    for raw in netlist_text.splitlines():          # join continuation lines
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        s = ln.strip()
        if not s or s[0] in "*." or s.startswith("**"):
            if s.lower().startswith((".model", ".include", ".lib", ".func", ".control")):
                bad.append(s)
            continue
        if s[0] in "Xx":
            tokens = s.split()
            model = next((t for t in tokens[1:] if "=" not in t and t.lower().startswith("sky130_fd_pr__")), None)
            if model is None or model.lower() not in {d.lower() for d in kit_devices}:
                bad.append(s)
            continue
        bad.append(s)
    return bad

