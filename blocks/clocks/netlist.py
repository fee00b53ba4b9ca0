"""xschem netlists of the clock cells into build/clocks/netlist/ (regenerated when stale)."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from cpelab.spice import BUILD, SimulationError, pdk_root

HERE = Path(__file__).resolve().parent
OUT = BUILD / "clocks/netlist"
TIMEOUT = 120
CELLS = ("ls_1v8_3v3", "chop_clk")


class NetlistError(SimulationError):
    pass


def netlist(cell: str, out_dir: Path | None = None, src_dir: Path = HERE, timeout: float = TIMEOUT) -> Path:
    """xschem netlist of `cell`.sch (with every symbol it uses from src_dir) as a subcircuit."""
    exe = shutil.which("xschem")
    if not exe:
        raise NetlistError("xschem is not on PATH: install xschem to netlist the clock schematics")
    sch = Path(src_dir) / f"{cell}.sch"
    if not sch.is_file():
        raise NetlistError(f"schematic not found: {sch}")
    out_dir = Path(out_dir) if out_dir else OUT
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{cell}.spice"
    srcs = list(Path(src_dir).glob("*.sch")) + list(Path(src_dir).glob("*.sym"))
    if target.is_file() and all(p.stat().st_mtime < target.stat().st_mtime for p in srcs) \
            and f"** sch_path: {sch.resolve()}" in target.read_text():
        return target
    tmp = Path(tempfile.mkdtemp(prefix=".xschem_", dir=out_dir))
    try:
        cmd = [exe, "-n", "-s", "-q", "-x", "--rcfile", str(pdk_root() / "sky130A/libs.tech/xschem/xschemrc"),
               "--tcl", "set lvs_netlist 0; set top_is_subckt 1", "-o", str(tmp.resolve()),
               "-N", target.name, str(sch.resolve())]
        try:
            proc = subprocess.run(cmd, cwd=sch.parent, capture_output=True, text=True, timeout=timeout,
                                  stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise NetlistError(f"{sch}: xschem did not finish within {timeout:.0f} s") from None
        log = proc.stdout + proc.stderr
        made = tmp / target.name
        if not made.is_file() or f".subckt {cell}" not in made.read_text():
            raise NetlistError(f"{sch}: xschem wrote no .subckt {cell} (exit {proc.returncode}): {log[-300:]}")
        bad = [ln for ln in log.splitlines() if re.search(r"error|not found|cannot", ln, re.I)]
        if bad:
            raise NetlistError(f"{sch}: xschem: {bad[0].strip()}")
        os.replace(made, target)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return target
