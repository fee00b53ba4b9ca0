"""The filter's netlist: its xschem schematic (blocks/filter/schematic.py, generated from the design)
netlisted headless by cpelab.netlist.netlist_schematic, with the element's subcircuit included from
the element block's own netlist function (`cpelab.blocks.get("element").netlist()`: its committed
schematic netlisted by xschem; never copied).

`.subckt frac_lpf IN OUT VB VDD GND` (GND is also the element's RET, the substrate tie):
  Ra        res_xhigh_po_0p35 segments, IN -> X
  XE        cpe_element X GND VB VDD     (deep n-well tie of the element on VDD)
  M1        pfet_g5v0d10v5 source follower: gate X, source Y, body Y (own n-well), drain GND
  M2, M3    pfet current mirror from VDD (M3 diode, Rbias to GND sets the current)
  Rb, Cb    res_xhigh_po_0p35 segments Y -> OUT, cap_mim_m3_1 OUT -> GND

Faults (for the tests that prove the checks can fail):
  fault="cap": the element replaced by an integer-order capacitor (cap_mim_m3_1, same |Z| at f_a)
  fault="ra":  Ra mis-sized (x `ra_factor`, default 1.29: sized with the ngspice library's 5.71 kOhm/um
               instead of the pinned combined library's 7.38 kOhm/um, kit-notes)
"""
from __future__ import annotations

import hashlib
import os
from pathlib import Path

from cpelab import spice
from cpelab import blocks
from cpelab.netlist import netlist_schematic

from .design import Design, design
from .schematic import CELL, schematic_text, write

OUT = spice.BUILD / "filter/netlist"
KIT = ("sky130_fd_pr__res_xhigh_po_0p35", "sky130_fd_pr__pfet_g5v0d10v5",
       "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__cap_mim_m3_1", "cpe_element")


def element_netlist() -> Path:
    """The element's simulation netlist, through the registry (blocks/element/block.py)."""
    return blocks.get("element").netlist()


def filter_netlist(d: Design | None = None, fault: str | None = None, ra_factor: float = 1.29,
                   out_dir: Path | None = None) -> Path:
    """Schematic -> xschem netlist (+ the element's .include); cached by the schematic's content."""
    d = d or design()
    out_dir = Path(out_dir) if out_dir else OUT
    elem = element_netlist()
    sch_text = schematic_text(d, fault, ra_factor)
    tag = hashlib.sha1((sch_text + str(elem) + str(elem.stat().st_mtime)).encode()).hexdigest()[:10]
    target = out_dir / f"{CELL}{'_' + fault if fault else ''}_{tag}.spice"
    if target.is_file():
        return target
    sch_dir = out_dir / f"sch_{tag}"
    sch = write(sch_dir, d, fault, ra_factor)
    net = netlist_schematic(sch, sch_dir / "net")
    text = net.read_text()
    bad = non_kit_lines(text)
    if bad:
        raise spice.SimulationError(f"{sch}: the filter netlist holds non-kit (ideal) devices: {bad[:3]}")
    if fault != "cap":
        text = f".include {elem}\n" + text
    tmp = target.with_suffix(f".tmp{os.getpid()}")
    tmp.write_text(text)
    os.replace(tmp, target)
    return target


def non_kit_lines(text: str) -> list[str]:
    """Device lines of the frac_lpf subcircuit that are not kit devices or the element (ideal parts)."""
    bad, lines = [], []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    inside = False
    kit = [k.lower() for k in KIT]
    for ln in lines:
        s = ln.strip()
        low = s.lower()
        if low.startswith(".subckt") and CELL in low.split()[:2]:
            inside = True
            continue
        if low.startswith(".ends"):
            inside = False
        if not inside or not s or s[0] in "*.":
            continue
        model = next((t for t in s.split()[1:] if "=" not in t and t.lower() in kit), None)
        if s[0] not in "Xx" or model is None:
            bad.append(s)
    return bad
