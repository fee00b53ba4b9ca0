"""System bench of the self-test core: a test signal through the element, read by the amplifier,
on the extracted core (what the chip is for: the amplifier's output shows the element's |Z| and
phase).

    python -m blocks.selftest.system [--clocks extracted|block|ideal] [--kit-r] [--rc] [--corner tt --temp 27]

Clocks (README, "Clock path"): 'extracted' (the judged form) runs on the PEX view 'clk', in which the
clock cell's level shifters are extracted with the core and only the hd divider is cut out; its
outputs DIV_PH1/DIV_PH2 get the divider's validated replay, already running at t = 0 (1 us into
phase 1).  'block' runs on the view without the clock cell (CK_* ports) with the clock block's
schematic shifters and the same replay; 'ideal' with voltage sources there.  The four phases are
recorded on the CK nets: clock_path() measures non-overlap, edges and duty error as the amplifier's
switches see them.

Method (README, "System bench"):
  - TEST = VCM + three tones F (1, 2.5, 4 kHz, TAMP each); RREF (on chip, ~1 MOhm) from TEST to
    INP, the element from INP to AVSS (its RET is the substrate), INN at VCM.  The amplifier's
    differential output is Vo = G V(INP) with G = 100 (1 + 2 R2/Rg by unit count).
  - Lock-in of Vo and of V(TEST) - V(INN) at each tone over one 2 ms window after 0.2 ms of
    settling.  The window holds whole periods of every tone and of the 10 kHz chopper, and no
    second-order product of two tones (1.5, 2, 3, 3.5, 5, 5, 6.5, 8 kHz) nor a chopper sideband
    (10 kHz +- F: 6, 7.5, 9, 11, 12.5, 14 kHz) falls on a tone, so each lock-in sees its own tone.
  - H = Vo / (G Vt);  Z = RREF H / (1 - H).  RREF: its model value at the bench's corner and
    temperature (a one-line DC deck on the same model file), the value a chip calibrates once.
  - The tones stay below f_chop / 2 = 5 kHz: above it the chopper folds the signal (a tone at
    10 kHz - f lands on f), so the self-test band is 1-4 kHz of the element's 1-100 kHz.
  - Offset: the window mean of Vo / G (the tones average to zero over whole periods): the
    demodulator's phase shows here first (a mis-phased demodulator rectifies the chopped offset).
Compared with the element's own Z from its own bench (blocks/element tb/ztune.spice, series bias
VSER = VCM as the core puts on it, bulk 0 V, 1 pF at IN, kit resistor model) at the same corner and
temperature, interpolated at the tones.
"""
from __future__ import annotations

import argparse
import sys
import threading
import time
from pathlib import Path

import numpy as np

from cpelab import spice
from cpelab.spice import BUILD

HERE = Path(__file__).resolve().parent
TB = HERE / "tb"
WORK = BUILD / "selftest" / "system"
F_TONES = (1000.0, 2500.0, 4000.0)
TAMP = 3e-3               # V peak per tone at TEST
VCM = 0.7                 # input common mode = the element's series bias (README: why 0.7 V)
G_NOM = 100.0
T_SETTLE = 1e-3          # the element's ladder settles for ~1 ms after the tones start (README)
T_WIN = 2e-3
T_CAL_SETTLE = 0.2e-3     # calibration run: INN is driven from a source, nothing slow to settle
MCLK_HZ = 1.28e6
F_CHOP = 10e3
RUNNING = 1e-6            # clock block: t = 0 lies 1 us after a PH1 rising edge (clocks_text)
OPTIONS = ".option klu"
MAXSTEP = "20n"           # with the clock block's sub-ns edges the high-impedance INP node gathered step-
                          # size-dependent charge: at 1 us the calibration run read 1.5-7 % of the INN tone at
                          # INP and a measurement run put INP 3 % / 5 deg off the element (both changing with
                          # the window and the integrator, trap or gear; reltol 1e-4 no better); at 100 ns
                          # 0.5-0.8 %, at 20 ns 0.02-0.13 % (ideal clocks 0.05-0.2 % at 1 us); README, "Clock path"
MAXSTEP_CI = "50n"        # the CI form: at 50 ns the same build read the element 0.49 % / 0.70 deg off at worst
                          # (20 ns: 0.47 % / 0.62 deg), in 10 min on two cores instead of ~15
PROBE = ""                # extra wrdata vectors (diagnosis), after the fixed columns
REUSE = False             # a run whose folder holds the identical deck and its sys.dat is not repeated
                          # (long-form re-writes; never in the tests)


def _amp():
    from blocks.amplifier import benches as ab, models as am
    return ab, am


def clocks_text(src: str = "ideal", vdd: float = 3.3, t_stop: float | None = None) -> str:
    """$CLOCKS and $CLOCKINC: the four phases on the CK_* ports.  'ideal': the amplifier's own
    voltage-source clocks (10 ns edges, 100 ns non-overlap); 'block': the clock block (chop_clk:
    the XSPICE divider's replayed PH1/PH2 + transistor-level shifters) from DVDD 1.8 V, already
    running at t = 0 (1 us into phase 1, as the ideal clocks start): from reset every input switch
    is open and the floating pair gates dump charge into INP, which recovers through RREF and the
    element for ~2 ms (README, "Clock block")."""
    ab, _ = _amp()
    ren = lambda ln: " ".join({"PH1": "CK_PH1", "PH1B": "CK_PH1B", "PH2": "CK_PH2", "PH2B": "CK_PH2B"}.get(t, t)
                              for t in ln.split())
    if src == "ideal":
        lines = [ren(ln) if ln.startswith("VP") else ln for ln in ab.ideal_clocks(vdd="{vdd}").splitlines()
                 if not ln.startswith("VD1") and not ln.startswith("VD2")]
        # the core's digital pins, with no clock cell behind them: DVDD at 1.8 V, MCLK and RSTB low
        lines += ["VDVDD DVDD 0 dc 1.8", "VMCLK MCLK 0 dc 0", "VRSTB RSTB 0 dc 0"]
        return "\n".join(lines), ""
    if src == "extracted":
        # the 'clk' view: its own shifters; only the divider's replay and the digital supply here
        if t_stop is None:
            raise ValueError("clocks 'extracted': the replay needs the run's stop time")
        from blocks.clocks.fastmodel import replay_file
        rp = replay_file(t_stop=t_stop * 1.001 + 1e-6, mclk_hz=MCLK_HZ, t_mclk=1e-6, t_rst=0.6e-6, e=0.5e-9,
                         running=RUNNING)
        lines = ["VDDD vddd 0 dc 1.8", "LPDD vddd dvdd1 2n", "RPDD dvdd1 DVDD 0.1",
                 f"* divider replayed (running: t = 0 is {RUNNING:g} s after a PH1 rising edge)",
                 "VCLK MCLK 0 0", "VRST RSTB 0 0", "XDIV MCLK RSTB DIV_PH1 DIV_PH2 DVDD DVSS chop_div"]
        return "\n".join(lines), f'.include "{rp}"'
    if src == "block":
        inc, rest = [], []
        if t_stop is None:
            raise ValueError("clocks 'block': the replay needs the run's stop time")
        for ln in ab.block_clocks(t_stop=t_stop, running=RUNNING).splitlines():
            if ln.startswith("VD1") or ln.startswith("VD2"):
                continue
            if ln.startswith("XCLK"):
                ln = "XCLK MCLK RSTB CK_PH1 CK_PH1B CK_PH2 CK_PH2B DVDD DVSS AVDD AVSS chop_clk"
            (inc if ln.lower().startswith((".include", ".lib", ".model")) else rest).append(ln)
        return "\n".join(rest), "\n".join(inc)
    raise ValueError(f"clock source {src!r}: 'ideal', 'block' or 'extracted'")


CLOCKS = ("extracted", "block", "ideal")


def view(clocks: str) -> str:
    """The PEX view a clock source needs (blocks.selftest.signoff CoreFlow.run_pex)."""
    return "clk" if clocks == "extracted" else "cut"


def core_pins(clocks: str) -> tuple:
    from .signoff import PEX_PINS, PEX_PINS_CLK
    return PEX_PINS_CLK if view(clocks) == "clk" else PEX_PINS


def model_file(corner: str = "tt", kit_r: bool = False, clock_fets: bool = False) -> Path:
    _, am = _amp()
    return am.model_file(corner, False, not kit_r, clock_fets)


def leak_a(corner="tt", temp=27.0, kit_r=False) -> float:
    """DC current into the element's IN at VCM (its gate capacitors' gate current in the kit's
    g5v0d10v5 model; RET and VB at 0 V): the element's own netlist, the bench's model file."""
    from cpelab import blocks
    m = model_file(corner, kit_r)
    text = "\n".join(["* element DC input current", f".include {m}", f".include {blocks.get('element').netlist()}",
                      f".temp {temp:g}", f"VT in 0 dc {VCM:g}", "VVB vb 0 dc 0", "VDNW dnw 0 dc 1.8",
                      "X1 in 0 vb dnw cpe_element", ".control", "op", "let i = -i(VT)", "wrdata i.dat i",
                      ".endc", ".end"])
    wd = spice.run(text, name="leak.spice", workdir=WORK / f"leak_{corner}_{temp:g}{'_kitr' if kit_r else ''}",
                   timeout=120, expect=("i.dat",))
    return float(spice.read_table(wd / "i.dat").ravel()[1])


_REF_LOCK = threading.Lock()    # the DC and element reference runs share folders per corner:
_REF_CACHE: dict = {}           # one at a time, once per process (parallel system benches)


def _once(key, fn):
    with _REF_LOCK:
        if key not in _REF_CACHE:
            _REF_CACHE[key] = fn()
        return _REF_CACHE[key]


def test_dc(corner="tt", temp=27.0, kit_r=False) -> dict:
    """TEST's DC level: VCM + I_leak RREF, so that INP sits at VCM (the tester's DC servo; README).
    Without it the element's gate current (~0.18 uA at 0.7 V, tt 27 C) drops ~0.18 V across RREF
    and the amplifier (x100, DC coupled) rails."""
    def run_():
        i, r = leak_a(corner, temp, kit_r), rref_ohm(corner, temp, kit_r)
        return {"leak_nA": 1e9 * i, "rref_ohm": r, "vtest_dc": VCM + i * r}
    return dict(_once(("dc", corner, temp, kit_r), run_))


def deck(dut: Path, corner="tt", temp=27.0, vdd=3.3, clocks="ideal", kit_r=False, tag="system",
         vtest: float | None = None, at: str = "test", tstop: float | None = None,
         maxstep: str | None = None) -> tuple[str, Path]:
    """at='test': tones on TEST (measurement); 'inn': on INN (calibration of G(f)); 'none': DC only."""
    clk, inc = clocks_text(clocks, vdd, tstop or T_SETTLE + T_WIN)
    vt = VCM if vtest is None else vtest

    def tones(dc):       # a SIN source's transient value is VO + ...: the first carries the DC as VO
        return [f"sin({dc:.6g} {TAMP:g} {F_TONES[0]:g})"] + [f"sin(0 {TAMP:g} {f:g})" for f in F_TONES[1:]]
    tt = tones(vt) if at == "test" else ["", "", ""]
    nt = tones(VCM) if at == "inn" else ["", "", ""]
    p = {"TITLE": tag, "DUT": str(Path(dut).resolve()), "CLOCKINC": inc, "COREPINS": " ".join(core_pins(clocks)), "TEMP": f"{temp:g}", "VDD": f"{vdd:g}",
         "VCM": f"{VCM:g}", "VTEST": f"{vt:.6g}", "TONE1": tt[0], "TONE2": tt[1], "TONE3": tt[2],
         "NTONE1": nt[0], "NTONE2": nt[1], "NTONE3": nt[2], "CLOCKS": clk,
         "OPTIONS": OPTIONS, "PROBE": PROBE, "TSTOP": f"{tstop or T_SETTLE + T_WIN:g}", "MAXSTEP": maxstep or MAXSTEP}
    text = (TB / "system.spice").read_text()
    for k in sorted(p, key=len, reverse=True):
        text = text.replace(f"${k}", p[k])
    return text, model_file(corner, kit_r, clocks in ("block", "extracted"))


def run(dut: Path, corner="tt", temp=27.0, vdd=3.3, clocks="ideal", kit_r=False, tag="system",
        timeout: float | None = None, vtest: float | None = None, at: str = "test",
        tstop: float | None = None, maxstep: str | None = None) -> Path:
    text, models = deck(dut, corner, temp, vdd, clocks, kit_r, tag, vtest, at, tstop, maxstep)
    text = text.replace("$MODELS", str(models))
    slow = (1 if clocks == "ideal" else 4) * (20 if kit_r else 1)
    wd = WORK / f"{tag}_{at}_{corner}_{temp:g}_{vdd:g}_{clocks}{'_kitr' if kit_r else ''}"
    if REUSE and (wd / "sys.dat").is_file() and (wd / f"{tag}.spice").is_file() \
            and (wd / f"{tag}.spice").read_text() == spice.render(text):
        return wd          # the same deck already ran to the end (long-form re-writes only)
    return spice.run(text, name=f"{tag}.spice", workdir=wd, timeout=timeout or 900 * slow, expect=("sys.dat",))


def rref_ohm(corner="tt", temp=27.0, kit_r=False) -> float:
    """RREF's value from its model at the bench's corner and temperature (terminals at VCM, AVSS
    under it), from the same model file the system bench uses."""
    from .layout import RREF_L
    m = model_file(corner, kit_r)
    text = "\n".join([f"* RREF value", f".include {m}", f".temp {temp:g}", f"Va a 0 dc {VCM:g}",
                      f"Vb b 0 dc {VCM - 1e-3:g}", f"XR a b 0 sky130_fd_pr__res_xhigh_po_0p35 l={RREF_L:g}",
                      ".control", "op", "let r = 1e-3 / (-i(Va))", "wrdata r.dat r", ".endc", ".end"])
    wd = spice.run(text, name="rref.spice", workdir=WORK / f"rref_{corner}_{temp:g}{'_kitr' if kit_r else ''}",
                   timeout=120, expect=("r.dat",))
    return float(spice.read_table(wd / "r.dat").ravel()[1])


def _lockin(t, v, f, t0, t1) -> complex:
    ab, _ = _amp()
    return ab.lockin(t, v, f, t0, t1)


def _read(wd: Path, t0: float, t1: float) -> dict:
    d = spice.read_table(Path(wd) / "sys.dat")
    t = d[:, 0]
    if t[-1] < t1 * (1 - 1e-6):
        raise spice.SimulationError(f"{wd}/sys.dat: the transient stopped at {t[-1] * 1e3:.4f} ms of "
                                    f"{t1 * 1e3:.4f} ms (did not converge; see ngspice.log beside it)")
    m = (t >= t0 - 1e-12) & (t <= t1 + 1e-12)
    wmean = lambda v: float(np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0]))
    vod, vt, idd, voc, iddd, vin = d[:, 1], d[:, 3], d[:, 5], d[:, 7], d[:, 9], d[:, 11]
    ck = {n: d[:, 13 + 2 * i] for i, n in enumerate(("PH1", "PH1B", "PH2", "PH2B"))}
    return {"t": t, "vod": vod, "vt": vt, "vin": vin, "ck": ck, "t0": t0, "t1": t1,
            "out_dc_uV": 1e6 * wmean(vod) / G_NOM, "inp_dc_uV": 1e6 * wmean(vin),
            # the amplifier's own input offset: output DC / G minus the DC across its inputs (INP probe)
            "offset_uV": 1e6 * (wmean(vod) / G_NOM - wmean(vin)),
            "vo_cm": wmean(voc) / 2, "idd_uA": -1e6 * wmean(idd), "iddd_uA": -1e6 * wmean(iddd),
            "ripple_mV": 1e3 * abs(_lockin(t, vod, 10e3, t0, t1))}


def measure_cal(wd: Path) -> dict:
    """Calibration run (tones on INN, TEST at DC): G(f) = Vo / (V(TEST) - V(INN)) per tone."""
    r = _read(wd, T_CAL_SETTLE, T_CAL_SETTLE + T_WIN)
    r["G"] = [_lockin(r["t"], r["vod"], f, r["t0"], r["t1"]) / _lockin(r["t"], r["vt"], f, r["t0"], r["t1"])
              for f in F_TONES]
    return {k: v for k, v in r.items() if k not in ("t", "vod", "vt", "vin", "ck")}


def measure(wd: Path, rref: float, G: list | None = None, vdd: float = 3.3) -> dict:
    """Measurement run (tones on TEST): H = Vo / (G Vt), Z = RREF H / (1 - H) per tone, with G the
    calibrated G(f) (or G_NOM when none is given); offset, supply current."""
    r = _read(wd, T_SETTLE, T_SETTLE + T_WIN)
    t, t0, t1 = r["t"], r["t0"], r["t1"]
    out = {k: v for k, v in r.items() if k not in ("t", "vod", "vt", "vin", "ck")}
    out.update(rref_ohm=rref, calibrated=G is not None, tones=[])
    for k, f in enumerate(F_TONES):
        vo, vs = _lockin(t, r["vod"], f, t0, t1), _lockin(t, r["vt"], f, t0, t1)
        g = G[k] if G is not None else G_NOM
        h = vo / (g * vs)
        z = rref * h / (1 - h)
        vi = _lockin(t, r["vin"], f, t0, t1)          # probe: what the self-test cannot see
        zt = rref * vi / (vs - vi)
        out["tones"].append({"f": f, "H": h, "G": g, "z": z, "mag": abs(z), "phase": float(np.degrees(np.angle(z))),
                             "vo_mV": 1e3 * abs(vo), "G_true": vo / vi, "mag_incore": abs(zt),
                             "phase_incore": float(np.degrees(np.angle(zt)))})
    # the clock path as the switches see it, over one chopper period at the window's start
    out["clk"] = clock_path(t, r["ck"], vdd, t0, t0 + 1 / F_CHOP, tail=5e-6)
    return out


T_OFF = (0.2e-3, 0.3e-3)  # offset run: DC only, one chopper period after the amplifier's 0.2 ms settling


def _cross(t, v, level, rising: bool, t0: float, t1: float) -> list[float]:
    """Times in [t0, t1] where v crosses level (rising or falling), linear between time points."""
    from cpelab.waves import crossings
    m = (t >= t0) & (t <= t1)
    return [float(x) for x in crossings(t[m], v[m], level, rising)]


def clock_path(t, ck: dict, vdd: float, t0: float, t1: float, tail: float = 0.0) -> dict:
    """The four phases as the amplifier's switches see them (the CK_* nets of the core): non-overlap
    (clk_nonoverlap's definition: one phase falling through 10 % of AVDD to the other rising through
    10 %; for PH1B/PH2B the mirror: rising through 90 % to the other falling through 90 %), 10-90 %
    edge times (clk_edge), duty error |T_PH1 - T_PH2| / T (clk_duty_error) over one period [t0, t1].
    `tail`: the transitions are searched until t1 + tail (an edge pair straddling t1 is then whole;
    the voltage-source clocks have one there).  None when an edge is missing (a phase that never
    toggles)."""
    lo, hi, mid = 0.1 * vdd, 0.9 * vdd, 0.5 * vdd
    nov, edges, high = [], [], {}
    te = min(t1 + tail, float(t[-1]))
    for a, b, inv in (("PH1", "PH2", False), ("PH2", "PH1", False), ("PH1B", "PH2B", True), ("PH2B", "PH1B", True)):
        for ta in (_cross(t, ck[a], hi if inv else lo, inv, t0, te)):
            nxt = [x for x in _cross(t, ck[b], hi if inv else lo, not inv, ta - 1e-9, te) if x > ta - 1e-9]
            if nxt:
                nov.append(nxt[0] - ta)
    for n, v in ck.items():
        for rising in (True, False):
            for ta in _cross(t, v, lo if rising else hi, rising, t0, te):
                tb = [x for x in _cross(t, v, hi if rising else lo, rising, ta, te)]
                if tb:
                    edges.append(tb[0] - ta)
    for n in ("PH1", "PH2"):          # time above 50 % within the window (one period)
        xs = sorted([(x, True) for x in _cross(t, ck[n], mid, True, t0, t1)] +
                    [(x, False) for x in _cross(t, ck[n], mid, False, t0, t1)])
        if xs:                        # a phase with no crossing in the period is stuck
            state, last, h = float(np.interp(t0, t, ck[n])) > mid, t0, 0.0
            for x, up in xs:
                h += (x - last) if state else 0.0
                state, last = up, x
            high[n] = h + ((t1 - last) if state else 0.0)
    if len(nov) < 4 or not edges or len(high) < 2:
        return {"nonoverlap_ns": None, "edge_ns": None, "duty_pct": None, "n_nov": len(nov), "n_edges": len(edges)}
    return {"nonoverlap_ns": 1e9 * min(nov), "nonoverlap_max_ns": 1e9 * max(nov), "edge_ns": 1e9 * max(edges),
            "duty_pct": 100 * abs(high["PH1"] - high["PH2"]) / (t1 - t0), "n_nov": len(nov), "n_edges": len(edges)}


def offset(dut: Path, corner="tt", temp=27.0, vdd=3.3, clocks="ideal", kit_r=False, tag="offset",
           maxstep: str | None = None) -> dict:
    """The short offset run (no tones, TEST at its DC level): the amplifier's input offset in the
    core (output DC / G minus the DC across its inputs, read at the INP probe).  A mis-phased
    demodulator (planted fault: two clock wires swapped in the layout) shows here.  maxstep: the
    planted-fault runs use 1 us (their failures are millivolts and nanoseconds, not the microvolts
    that need MAXSTEP; clock edges are resolved by the step control either way)."""
    dc = test_dc(corner, temp, kit_r)
    wd = run(dut, corner, temp, vdd, clocks, kit_r, tag, None, dc["vtest_dc"], "none", T_OFF[1], maxstep)
    r = _read(wd, *T_OFF)
    out = {k: v for k, v in r.items() if k not in ("t", "vod", "vt", "vin", "ck")}
    out["clk"] = clock_path(r["t"], r["ck"], vdd, *T_OFF)
    # outputs stuck together at a rail show no differential offset: their common mode must sit at
    # VCM (the amplifier's own check, blocks.amplifier.benches.cm_figures)
    out["stuck"] = abs(out["vo_cm"] - VCM) > 0.1
    if out["stuck"]:
        out["offset_uV"] = float("inf")
    return out


def collect(dut: Path, corner="tt", temp=27.0, vdd=3.3, clocks="ideal", kit_r=False, tag="system",
            log=print, maxstep: str | None = None) -> dict:
    """TEST's DC, then the calibration and the measurement run in parallel (two simulators), and the
    element's own Z at the same corner: the self-test's figures and their errors."""
    from concurrent.futures import ThreadPoolExecutor
    times = {}
    t0 = time.time()
    dc = test_dc(corner, temp, kit_r)
    log(f"TEST DC {dc['vtest_dc']:.4f} V (element gate current {dc['leak_nA']:.1f} nA x RREF "
        f"{dc['rref_ohm'] / 1e3:.1f} kOhm)")
    from cpelab.bench import workers_default
    with ThreadPoolExecutor(workers_default(2)) as ex:      # CPELAB_JOBS / the CPU affinity
        fc = ex.submit(run, dut, corner, temp, vdd, clocks, kit_r, tag, None, dc["vtest_dc"], "inn",
                       T_CAL_SETTLE + T_WIN, maxstep)
        fm = ex.submit(run, dut, corner, temp, vdd, clocks, kit_r, tag, None, dc["vtest_dc"], "test", None, maxstep)
        ref = element_ref(corner, temp)
        wc, wm = fc.result(), fm.result()
    times["system_s"] = time.time() - t0
    cal = measure_cal(wc)
    r = measure(wm, dc["rref_ohm"], cal["G"], vdd)
    r.update(dc=dc, cal=cal, corner=corner, temp=temp, vdd=vdd, clocks=clocks, kit_r=kit_r, times=times,
             cmp=compare(r, ref), ref=ref, uncal=compare(measure(wm, dc["rref_ohm"], vdd=vdd), ref))
    return r


def element_ref(corner="tt", temp=27.0, vser: float = VCM) -> dict:
    """The element's own Z (its own bench, schematic netlist, kit models) at the tones."""
    return _once(("ref", corner, temp, vser), lambda: _element_ref(corner, temp, vser))


def _element_ref(corner, temp, vser) -> dict:
    from blocks.element import benches as eb
    b = eb.series((vser,)).with_(measure=None)
    wds = b.run(conditions=((corner, temp),), tag="selftest_ref_", root=WORK / "element_ref")["workdirs"]
    f, z = eb.read_z(wds[0])
    lf = np.log(f)
    out = []
    for ft in F_TONES:
        mag = float(np.exp(np.interp(np.log(ft), lf, np.log(np.abs(z)))))
        ph = float(np.interp(np.log(ft), lf, np.unwrap(np.angle(z))))
        out.append({"f": ft, "mag": mag, "phase": float(np.degrees(ph))})
    return {"vser": vser, "tones": out}


def compare(sysm: dict, ref: dict) -> dict:
    errs = []
    for a, b in zip(sysm["tones"], ref["tones"]):
        errs.append({"f": a["f"], "mag_st": a["mag"], "mag_el": b["mag"], "ph_st": a["phase"], "ph_el": b["phase"],
                     "mag_err_pct": 100 * (a["mag"] / b["mag"] - 1), "ph_err_deg": a["phase"] - b["phase"]})
    return {"per_tone": errs, "mag_err_pct": max(abs(e["mag_err_pct"]) for e in errs),
            "ph_err_deg": max(abs(e["ph_err_deg"]) for e in errs)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--clocks", choices=CLOCKS, default="extracted")
    ap.add_argument("--kit-r", action="store_true")
    ap.add_argument("--rc", action="store_true")
    ap.add_argument("--gds", type=Path, default=None)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=27.0)
    ap.add_argument("--tag", default="system")
    ap.add_argument("--reuse", action="store_true", help="skip runs whose identical deck already finished")
    a = ap.parse_args(argv)
    global REUSE
    REUSE = a.reuse
    from .signoff import FLOW
    gds = a.gds or FLOW.OUT / f"{FLOW.TOP}.gds"
    if not gds.is_file():
        gds = FLOW.build_layout()
    t0 = time.time()
    dut = FLOW.run_pex(gds, "rc" if a.rc else "c", view=view(a.clocks))
    print(f"pex {time.time() - t0:.0f} s")
    r = collect(dut, a.corner, a.temp, 3.3, a.clocks, a.kit_r, a.tag)
    print({k: v for k, v in r.items() if k not in ("tones", "cmp", "ref", "cal", "uncal")})
    for e in r["cmp"]["per_tone"]:
        print({k: round(v, 4) for k, v in e.items()})
    print("uncalibrated (G = 100):", round(r["uncal"]["mag_err_pct"], 3), "%", round(r["uncal"]["ph_err_deg"], 3), "deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
