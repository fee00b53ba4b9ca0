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

from .design import Design, design, sk_design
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
    d = d or sk_design()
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


LVS_OUT = spice.BUILD / "filter/layout"


def _joined(text: str) -> list[str]:
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def flatten_instance(top_text: str, sub_text: str, top: str, sub: str) -> str:
    """Replace each `X... <nets> sub` line inside `.subckt top` by the device lines of `.subckt sub`,
    its pins mapped to the instance's nets and its internal nets and instance names prefixed with
    the instance name.  The layout is extracted flat; the sign-off's device comparison reads the
    devices of the top subckt only, so the reference must be flat too."""
    body, pins, inside = [], [], False
    for ln in _joined(sub_text):
        t = ln.split()
        if t and t[0].lower() == ".subckt" and t[1] == sub:
            pins, inside = t[2:], True
            continue
        if inside and t and t[0].lower() == ".ends":
            break
        if inside and t and t[0][0] not in "*.":
            body.append(t)
    if not pins or not body:
        raise ValueError(f"subcircuit {sub} not found or empty")
    out, in_top, done = [], False, 0
    for ln in _joined(top_text):
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            in_top = t[1] == top
        if in_top and t and t[0][0] in "Xx" and sub in t[1:] and "=" not in t[-1] and t[-1] == sub:
            nets = t[1:-1]
            if len(nets) != len(pins):
                raise ValueError(f"{t[0]}: {len(nets)} nets for {len(pins)} pins of {sub}")
            m = dict(zip(pins, nets))
            for dev in body:
                name = f"{dev[0][0]}{t[0]}_{dev[0][1:]}"
                toks, rest = [], dev[1:]
                for i, tok in enumerate(rest):
                    if "=" in tok or (i == len(rest) - 1) or tok.lower().startswith("sky130_fd_pr__"):
                        toks += rest[i:]
                        break
                    toks.append(m.get(tok, f"{t[0]}_{tok}"))
                out.append(" ".join([name] + toks))
            done += 1
            continue
        out.append(ln)
    if not done:
        raise ValueError(f"no instance of {sub} in {top}")
    return "\n".join(out) + "\n"


def lvs_netlist(d: Design | None = None) -> Path:
    """Flat LVS reference of the layout: xschem's LVS netlist of the design's schematic with the
    element's LVS netlist (its sizing, as its layout builder draws it) flattened into it."""
    d = d or sk_design()
    LVS_OUT.mkdir(parents=True, exist_ok=True)
    import tempfile
    work = Path(tempfile.mkdtemp(prefix="sch_", dir=LVS_OUT))
    sch = write(work, d)
    net = netlist_schematic(sch, work, lvs=True)
    elem = blocks.get("element").flow.schematic_netlist("sizing")
    flat = flatten_instance(net.read_text(), Path(elem).read_text(), CELL, "cpe_element")
    target = work / f"{CELL}_lvs_flat.spice"
    target.write_text(flat)
    return target
