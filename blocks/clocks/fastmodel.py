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
        import os
        import threading
        tmp = p.with_suffix(f".tmp{os.getpid()}_{threading.get_ident()}")   # two benches may build it at once
        tmp.write_text(text)
        tmp.replace(p)
    return p


# ---------------------------------------------------------------- replay of the fast model
# In a long analog bench the XSPICE divider costs far more than its own evaluation: every digital
# event (each MCLK edge, each flip-flop and gate output, 1.28 MHz) forces an analog time point and
# restarts the step-size growth of the whole analog circuit (measured in the amplifier's 1.2 ms gain
# bench, tt 27 C: 63k time points and 88 s with the divider in line, 11.6k and 19 s replayed).  The
# fast model has no input from the analog side (its dac_bridge drives fixed 0 / DVDD levels, it draws
# no current), so its output waveform depends only on MCLK, RSTB and its parameters.  `replay_file`
# runs it once alone (a digital-only deck, < 1 s per ms) and writes a `chop_div` subcircuit with the
# same pins whose PH1/PH2 are PWL sources through the recorded edges: the same waveform, without the
# events.  tests/test_amp_clockpath.py compares the replayed and the in-line fast model in the
# amplifier's bench (phase edges and output).
REPLAY_OUT = SYNTH_OUT / "replay"
_REPLAY_LOCK = __import__("threading").Lock()


def replay_deck(t_stop: float, vl: float = 1.8, mclk_hz: float = 1.28e6, t_mclk: float = 1e-6,
                t_rst: float = 0.6e-6, e: float = 0.5e-9, stages: int = STAGES, tcq: float = TCQ,
                t_edge: float = T_EDGE) -> str:
    tp = 1 / mclk_hz
    return "\n".join([
        f"* chop_div XSPICE fast model alone (replay source), N={stages}, MCLK {mclk_hz:g} Hz from {t_mclk:g} s, "
        f"RSTB released at {t_rst:g} s, DVDD {vl:g} V",
        f'.include "{fast_file(stages, vl, tcq, t_edge)}"',
        f"VCLK MCLK 0 PULSE(0 {vl:g} {t_mclk:g} {e:g} {e:g} {tp / 2 - e:g} {tp:g})",
        f"VRST RSTB 0 PWL(0 0 {t_rst:g} 0 {t_rst + e:g} {vl:g})",
        f"VDV DVDD 0 {vl:g}", "XD MCLK RSTB P1 P2 DVDD 0 chop_div",
        ".control", "set wr_singlescale", f"tran {min(50e-9, t_stop / 10):g} {t_stop:g} 0 200n",
        "wrdata rp.txt v(P1) v(P2)", ".endc", ".end"])


def _crossings(t, v, vl: float) -> list[tuple[float, bool]]:
    """(time, rising) of each crossing of vl/2, in time order, linear between the ramp's end points
    (time points of the run)."""
    from cpelab.waves import crossings
    return sorted([(float(x), True) for x in crossings(t, v, vl / 2, True)] +
                  [(float(x), False) for x in crossings(t, v, vl / 2, False)])


def _pwl_from(t, v, vl: float, t_edge: float, t_skip: float = 0.0) -> str:
    """PWL through the recorded dac_bridge ramps: each crossing of vl/2 becomes a ramp of t_edge
    centred on it.  t_skip: the record from t_skip on, moved to start at 0 (the level at t_skip
    is the initial value)."""
    import numpy as np
    xs = [(tc - t_skip, up) for tc, up in _crossings(t, v, vl) if tc - t_edge / 2 > t_skip]
    v0 = float(np.interp(t_skip, t, v))
    pts = [(0.0, vl if v0 > vl / 2 else 0.0)]
    for tc, up in xs:
        lo, hi = (0.0, vl) if up else (vl, 0.0)
        if tc - t_edge / 2 <= pts[-1][0]:
            raise SynthError(f"replay: edges closer than {t_edge:g} s at {tc + t_skip:g} s")
        pts += [(tc - t_edge / 2, lo), (tc + t_edge / 2, hi)]
    return " ".join(f"{x:.15g} {y:g}" for x, y in pts), len(xs)


def replay_file(t_stop: float, vl: float = 1.8, mclk_hz: float = 1.28e6, t_mclk: float = 1e-6,
                t_rst: float = 0.6e-6, e: float = 0.5e-9, stages: int = STAGES, tcq: float = TCQ,
                t_edge: float = T_EDGE, timeout: float = 600, running: float | None = None) -> Path:
    """`.subckt chop_div MCLK RSTB PH1 PH2 DVDD DVSS` replaying the fast model's PH1/PH2 up to t_stop
    (MCLK, RSTB and DVDD pins are not connected inside: the bench's MCLK source may be DC).
    running=d: the divider already out of reset at t = 0: the record from d after its first PH1
    rising edge on (PH1 high, PH2 low at t = 0, as the ideal clocks start), so a bench's operating
    point has the input switches closed in phase 1 (from reset every switch is open: the floating
    pair gates then dump charge into a high-impedance input, blocks/selftest/README.md)."""
    import hashlib
    period = 2 ** stages / mclk_hz
    t_rec = t_stop if running is None else t_stop + t_rst + t_mclk + period + running
    with _REPLAY_LOCK:       # one build at a time in a process (yosys, the fast model, the run):
        deck = replay_deck(t_rec, vl, mclk_hz, t_mclk, t_rst, e, stages, tcq, t_edge)   # parallel benches
        tag = hashlib.sha1((deck + fast_subckt(stages, vl, tcq, t_edge) + f"running={running}").encode()).hexdigest()[:10]
        p = REPLAY_OUT / f"chop_div_replay_{tag}.spice"
        if p.is_file():
            return p
        return _replay_build(p, deck, tag, t_stop, t_rec, t_rst, period, running, vl, t_edge, timeout)


def _replay_build(p, deck, tag, t_stop, t_rec, t_rst, period, running, vl, t_edge, timeout) -> Path:
    import os
    import threading
    from cpelab.spice import read_table, run
    wd = REPLAY_OUT / f"run_{tag}_{os.getpid()}_{threading.get_ident()}"
    run(deck, name="replay", workdir=wd, timeout=timeout, expect=("rp.txt",))
    d = read_table(wd / "rp.txt")
    if d[-1, 0] < t_rec * (1 - 1e-9):
        raise SynthError(f"{wd / 'rp.txt'}: the divider run stopped at {d[-1, 0]:g} s of {t_rec:g} s")
    t_skip = 0.0
    if running is not None:
        rises = [tc for tc, up in _crossings(d[:, 0], d[:, 1], vl) if up]
        if not rises:
            raise SynthError(f"{wd / 'rp.txt'}: PH1 never rose in {t_rec:g} s")
        t_skip = rises[0] + running
    p1, n1 = _pwl_from(d[:, 0], d[:, 1], vl, t_edge, t_skip)
    p2, n2 = _pwl_from(d[:, 0], d[:, 2], vl, t_edge, t_skip)
    if running is not None and not (p1.split()[1] != "0" and p2.split()[1] == "0"):
        raise SynthError(f"replay from {t_skip:g} s: PH1 is not high and PH2 low at t = 0")
    if t_stop > t_rst + 3 * period and min(n1, n2) < 2:
        raise SynthError(f"{wd / 'rp.txt'}: the divider did not toggle (PH1 {n1}, PH2 {n2} edges)")
    text = (f"* replay of the XSPICE fast divider (blocks/clocks/fastmodel.py replay_file): {n1} PH1 and {n2} "
            f"PH2 edges{f' (from {t_skip:g} s of the record on)' if t_skip else ''}\n* {deck.splitlines()[0][2:]}\n.subckt chop_div MCLK RSTB PH1 PH2 DVDD DVSS\n"
            f"VPH1 PH1 0 PWL({p1})\nVPH2 PH2 0 PWL({p2})\n.ends chop_div\n")
    tmp = p.with_suffix(f".tmp{os.getpid()}_{threading.get_ident()}")
    tmp.write_text(text)
    tmp.replace(p)
    import shutil as _sh
    _sh.rmtree(wd, ignore_errors=True)
    return p
