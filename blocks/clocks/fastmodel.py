"""Fast model of the divider for long system benches: XSPICE digital primitives.

The model is the divider's own gate netlist, not a behavioural re-description: yosys reads the
kit's hd liberty with its cell functions (`read_liberty`), loads the mapped netlist that
blocks/clocks/synth.py made from chop_div.sv, flattens and techmaps it to $_AND_/$_OR_/$_NOT_/
$_XOR_/$_MUX_/$_DFF_PP0_ primitives, and this module writes those as XSPICE d_and/d_or/... and
d_dff instances between an adc_bridge (MCLK, RSTB) and a dac_bridge (PH1, PH2).  Timing: each
flip-flop has the clock-to-output delay TCQ and the output bridge the edge times of the
transistor-level outputs, both measured at tt 27 C 1.8 V (blocks/clocks/README.md); the
comparison bench (benches.compare_fast) shows the agreement with the transistor-level path and
is a CI test.  It draws no supply current: supply figures come from transistor-level benches only.
"""
from __future__ import annotations

import json
import shutil
import subprocess
from pathlib import Path

from .synth import OUT as SYNTH_OUT, STAGES, SynthError, divider_spice, hd_liberty

TIMEOUT = 120
# calibrated at tt 27 C, DVDD 1.8 V from the transistor-level window bench (README.md, "Fast model")
T_EDGE = 0.12e-9     # 0-100 % ramp of the bridge output (~10-90 % edge of the dfrtp_1 Q output)
# MCLK 50 % -> P1L 50 % measured 0.253 ns at transistor level (dfrtp_1 into the shifter input);
# the bridge ramp adds T_EDGE/2 to the 50 % point
TCQ = 0.253e-9 - T_EDGE / 2
PRIM = {"$_AND_": ("d_and", ("A", "B")), "$_OR_": ("d_or", ("A", "B")),
        "$_XOR_": ("d_xor", ("A", "B")), "$_NAND_": ("d_nand", ("A", "B")),
        "$_NOR_": ("d_nor", ("A", "B")), "$_XNOR_": ("d_xnor", ("A", "B")),
        "$_NOT_": ("d_inverter", ("A",)), "$_BUF_": ("d_buffer", ("A",))}
NAMES = {"clk": "mclk_d", "rstb": "rstb_d", "ph1": "ph1_d", "ph2": "ph2_d"}


def primitives(stages: int = STAGES) -> Path:
    """yosys: mapped hd netlist + liberty functions -> primitive-gate JSON (build/clocks/synth/N*/)."""
    exe = shutil.which("yosys")
    if not exe:
        raise SynthError("yosys is not on PATH")
    gl = divider_spice(stages).with_name("chop_div.v")
    out = gl.with_name("chop_div_prim.json")
    if out.is_file() and out.stat().st_mtime > gl.stat().st_mtime:
        return out
    script = (f"read_liberty -ignore_miss_func {hd_liberty()}; read_verilog {gl}; hierarchy -top chop_div; "
              f"flatten; proc; techmap; opt_clean -purge; write_json {out}")
    try:
        proc = subprocess.run([exe, "-q", "-p", script], capture_output=True, text=True, timeout=TIMEOUT,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SynthError(f"{gl}: yosys (primitive flattening) did not finish within {TIMEOUT} s") from None
    if proc.returncode != 0 or not out.is_file():
        raise SynthError(f"{gl}: yosys primitive flattening failed: {(proc.stdout + proc.stderr)[-400:]}")
    return out


def fast_subckt(stages: int = STAGES, vl: float = 1.8, tcq: float = TCQ, t_edge: float = T_EDGE,
                name: str = "chop_div") -> str:
    """`.subckt chop_div MCLK RSTB PH1 PH2 DVDD DVSS` in XSPICE (same pins as the gate netlist)."""
    mod = json.loads(primitives(stages).read_text())["modules"]["chop_div"]
    net = {}
    for pname, port in mod["ports"].items():
        for b in port["bits"]:
            net[b] = NAMES[pname]
    n = lambda b: net.get(b, f"d{b}") if b not in ("0", "1") else _const(b)
    lines = [f"* XSPICE fast model of chop_div (N={stages}) from the hd gate netlist; blocks/clocks/fastmodel.py",
             f".subckt {name} MCLK RSTB PH1 PH2 DVDD DVSS",
             "Ain [MCLK RSTB] [mclk_d rstb_d] fm_adc",
             "Aout [ph1_d ph2_d] [PH1 PH2] fm_dac"]
    consts = set()
    for i, (cname, c) in enumerate(sorted(mod["cells"].items())):
        typ, con = c["type"], c["connections"]
        for bits in con.values():
            consts.update(b for b in bits if b in ("0", "1"))
        if typ in PRIM:
            model, ins = PRIM[typ]
            src = " ".join(n(con[p][0]) for p in ins)
            lines.append(f"Ag{i} {'[' + src + ']' if len(ins) > 1 else src} {n(con['Y'][0])} fm_{model}")
        elif typ == "$_DFF_PP0_":       # async reset, active high (liberty clear: !RESET_B)
            lines.append(f"Af{i} {n(con['D'][0])} {n(con['C'][0])} null {n(con['R'][0])} {n(con['Q'][0])} "
                         f"nq{i} fm_dff")
        elif typ == "$_MUX_":
            lines.append(f"Am{i}a {n(con['S'][0])} ns{i} fm_d_inverter")
            lines.append(f"Am{i}b [{n(con['A'][0])} ns{i}] ma{i} fm_d_and")
            lines.append(f"Am{i}c [{n(con['B'][0])} {n(con['S'][0])}] mb{i} fm_d_and")
            lines.append(f"Am{i}d [ma{i} mb{i}] {n(con['Y'][0])} fm_d_or")
        else:
            raise SynthError(f"fast model: primitive {typ} not supported (cell {cname})")
    if "0" in consts or "1" in consts:
        lines.append("Ahi dhi fm_one")
        lines.append("Alo dhi dlo fm_d_inverter")
        lines.append(".model fm_one d_pullup(load=0)")
    g = 1e-12
    for model in sorted({m for m, _ in PRIM.values()}):
        lines.append(f".model fm_{model} {model}(rise_delay={g:g} fall_delay={g:g} input_load=0)")
    lines += [f".model fm_dff d_dff(clk_delay={tcq:g} reset_delay={tcq:g} set_delay={tcq:g} ic=0 "
              f"rise_delay={g:g} fall_delay={g:g} clk_load=0 reset_load=0 set_load=0 data_load=0)",
              f".model fm_adc adc_bridge(in_low={0.45 * vl:g} in_high={0.55 * vl:g} rise_delay=1e-12 fall_delay=1e-12)",
              f".model fm_dac dac_bridge(out_low=0 out_high={vl:g} t_rise={t_edge:g} t_fall={t_edge:g})",
              f".ends {name}"]
    return "\n".join(lines) + "\n"


def _const(b: str) -> str:
    return "dhi" if b == "1" else "dlo"


def fast_file(stages: int = STAGES, vl: float = 1.8, tcq: float = TCQ, t_edge: float = T_EDGE) -> Path:
    p = SYNTH_OUT / f"N{stages}" / f"chop_div_fast_{vl:g}_{tcq:g}_{t_edge:g}.spice"
    text = fast_subckt(stages, vl, tcq, t_edge)
    if not p.is_file() or p.read_text() != text:
        tmp = p.with_suffix(".tmp")
        tmp.write_text(text)
        tmp.replace(p)
    return p
