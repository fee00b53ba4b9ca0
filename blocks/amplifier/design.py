"""The chopper instrumentation amplifier: device sizes, and the xschem schematic and symbol.

    python -m blocks.amplifier.design          # writes blocks/amplifier/chopper_ia.sch/.sym

Topology (README.md): the first stage of a three-op-amp instrumentation amplifier with a
differential output.  Two chopped op-amps (A on the P side, B on the N side) each work as a
non-inverting amplifier; R2 from each output to its feedback node, Rg between the two feedback
nodes: Vout,diff = (1 + 2 R2/Rg) Vin,diff = 100 Vin,diff.  Rg is 9 parallel strings of 2 units, each R2 11 units
of the same res_xhigh_po_0p35 unit, so the ratio is set by counting units.

Each op-amp: input chopper (CH1, transmission gates, PH1/PH2, break-before-make) -> pfet pair M1/M2
-> folded nodes X1/X2 with nfet sinks M3/M4 -> CH2 (PHD1/PHD2) -> nfet cascodes M5/M6 -> pfet
cascodes M9/M10 -> CH3 (PHD1/PHD2) -> pfet mirror M7/M8 (its gate on the diode-side cascode drain);
single-ended output O1 -> nfet common-source second stage M11 with pfet load M12, Miller C + R.
The pair, sink and mirror mismatch all sit inside the CH1..CH2/CH3 chopping loop.
Bias: one reference-current pin IREF (5 uA into the block) mirrored by nfet/pfet mirrors; cascode
biases from diode-connected long devices.

Every instance pin is connected by a net label placed on the pin; no wires are needed.
"""
from __future__ import annotations

import argparse
import copy
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELL = "chopper_ia"
PINS = ("AVDD", "AVSS", "IREF", "INP", "INN", "OUTP", "OUTN",
        "PH1", "PH1B", "PH2", "PH2B", "PHD1", "PHD1B", "PHD2", "PHD2B")

HEADER = "v {xschem version=3.4.5 file_version=1.2\n}\n"
PIN_XY = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}
SYM = {"nfet": "sky130_fd_pr/nfet_g5v0d10v5.sym", "pfet": "sky130_fd_pr/pfet_g5v0d10v5.sym",
       "res": "sky130_fd_pr/res_xhigh_po_0p35.sym", "cap": "sky130_fd_pr/cap_mim_m3_1.sym"}


@dataclass
class Sizes:
    """All device sizes (um).  Currents follow from IREF = 5 uA and the mirror ratios."""
    # input pair (per side): pfet, 10 uA
    w_in: float = 200.0
    l_in: float = 4.0
    # tail: pfet, 4 x the 5 uA reference = 20 uA (unit = w_pu / l_pu)
    w_pu: float = 10.0
    l_pu: float = 4.0
    m_tail: int = 4
    # sinks: nfet, 3 x 5 uA = 15 uA each (unit = w_nu / l_nu)
    w_nu: float = 8.0
    l_nu: float = 16.0
    m_sink: int = 3
    # cascodes
    # cascodes: their Vt mismatch is NOT chopped: CH2/CH3 alternate which folded node sits at which
    # cascode source, so a cascode Vt difference dV moves the folded nodes by +-dV in step with the
    # demodulator and the node conductance (sink + pair gds) turns it into a demodulated DC current.
    # Long, large cascodes keep dV small (README, offset analysis).
    w_nc: float = 80.0
    l_nc: float = 4.0
    w_pc: float = 60.0
    l_pc: float = 4.0
    # top mirror: pfet, 5 uA each
    w_top: float = 10.0
    l_top: float = 8.0
    # second stage: nfet CS, pfet load = m_out x pfet unit
    w_cs: float = 4.0
    l_cs: float = 3.0
    m_out: int = 3
    # Miller compensation: MIM (2 fF/um^2) and nulling resistor (xhigh_po units)
    c_w: float = 70.0
    c_l: float = 70.0
    n_rz: int = 4
    # cascode bias devices
    w_cbn: float = 1.0
    l_cbn: float = 10.0
    w_cbp: float = 2.0
    l_cbp: float = 8.0
    # switches (transmission gates)
    w_swn: float = 1.0
    w_swp: float = 2.0
    l_sw: float = 0.5
    # gain resistors: unit res_xhigh_po_0p35 of length l_unit (62.5 kOhm); Rg = 9 parallel strings
    # of 2 units (2U/9 = 13.9 kOhm), R2 = 11 units per side: 1 + 2 R2/Rg = 1 + 22 x 9/2 = 100
    l_unit: float = 8.5
    n_rg_par: int = 9
    n_rg: int = 2
    n_r2: int = 11
    n_rz_l: float = 1.0       # nulling-resistor unit length
    # feedback capacitor across each R2 (MIM): cancels the pole of R2 with its own distributed
    # substrate capacitance (~0.5 MHz, inside the op-amps' unity-gain loop for the common mode, which
    # oscillated at 85 C without it); sets the closed-loop limit 1/(2 pi R2 Cf) ~ 115 kHz
    cf_w: float = 32.0
    cf_l: float = 32.0
    rg_scale: float = 1.0       # planted fault hook: Rg unit length x rg_scale (1.0 in the block)
    demod_swap: bool = False    # planted fault hook: CH2/CH3 on the other phase (False in the block)


@dataclass
class Dev:
    kind: str       # nfet pfet res cap
    name: str
    pins: dict
    params: dict = field(default_factory=dict)


def _fet(kind, name, d, g, s, b, w, l, m=1):
    return Dev(kind, name, {"D": d, "G": g, "S": s, "B": b}, {"W": w, "L": l, "mult": m})


def _tg(devs, s: Sizes, name, a, b, clk, clkb):
    """Transmission gate a<->b, on when clk is high (nfet gate clk, pfet gate clkb)."""
    devs.append(_fet("nfet", name + "n", a, clk, b, "AVSS", s.w_swn, s.l_sw))
    devs.append(_fet("pfet", name + "p", a, clkb, b, "AVDD", s.w_swp, s.l_sw))


def _chopper(devs, s, name, a1, a2, b1, b2, p1, p1b, p2, p2b):
    """Straight (a1-b1, a2-b2) on phase 1, crossed (a1-b2, a2-b1) on phase 2."""
    _tg(devs, s, name + "s1", a1, b1, p1, p1b)
    _tg(devs, s, name + "s2", a2, b2, p1, p1b)
    _tg(devs, s, name + "x1", a1, b2, p2, p2b)
    _tg(devs, s, name + "x2", a2, b1, p2, p2b)


def _series(devs, name, a, b, n, l, body="AVSS"):
    nodes = [a] + [f"{name.lower()}_{i}" for i in range(1, n)] + [b]
    for i in range(n):
        devs.append(Dev("res", f"{name}_{i + 1}", {"P": nodes[i], "M": nodes[i + 1], "B": body}, {"L": l}))


def opamp(devs, s: Sizes, p: str, inp: str, inn: str, out: str):
    """One chopped op-amp (prefix p): + input inp, - input inn, output out."""
    n = lambda x: f"{p}_{x}"
    vdd, vss = "AVDD", "AVSS"
    dph = ("PHD2", "PHD2B", "PHD1", "PHD1B") if s.demod_swap else ("PHD1", "PHD1B", "PHD2", "PHD2B")
    # CH1: straight on PH1 (g1 = -, g2 = +), crossed on PH2.  A rise of g2 steers tail current
    # from the M1 side to M2: more current in cascode M5 (mirror input), less in M6 -> o1 rises ->
    # the output (after the inverting second stage) falls; so g2 must be the + input.
    _chopper(devs, s, n("CH1"), inn, inp, n("g1"), n("g2"), "PH1", "PH1B", "PH2", "PH2B")
    devs.append(_fet("pfet", n("M0"), n("tail"), "VBP", vdd, vdd, s.w_pu, s.l_pu, s.m_tail))
    devs.append(_fet("pfet", n("M1"), n("x1"), n("g1"), n("tail"), vdd, s.w_in, s.l_in))
    devs.append(_fet("pfet", n("M2"), n("x2"), n("g2"), n("tail"), vdd, s.w_in, s.l_in))
    devs.append(_fet("nfet", n("M3"), n("x1"), "VBN", vss, vss, s.w_nu, s.l_nu, s.m_sink))
    devs.append(_fet("nfet", n("M4"), n("x2"), "VBN", vss, vss, s.w_nu, s.l_nu, s.m_sink))
    # CH2 between the folded nodes and the nfet cascode sources
    _chopper(devs, s, n("CH2"), n("x1"), n("x2"), n("c1"), n("c2"), *dph)
    devs.append(_fet("nfet", n("M5"), n("d1"), "VCN", n("c1"), vss, s.w_nc, s.l_nc))
    devs.append(_fet("nfet", n("M6"), n("o1"), "VCN", n("c2"), vss, s.w_nc, s.l_nc))
    devs.append(_fet("pfet", n("M9"), n("d1"), "VCP", n("e1"), vdd, s.w_pc, s.l_pc))
    devs.append(_fet("pfet", n("M10"), n("o1"), "VCP", n("e2"), vdd, s.w_pc, s.l_pc))
    # CH3 between the pfet cascode sources and the mirror drains
    _chopper(devs, s, n("CH3"), n("e1"), n("e2"), n("y1"), n("y2"), *dph)
    devs.append(_fet("pfet", n("M7"), n("y1"), n("d1"), vdd, vdd, s.w_top, s.l_top))
    devs.append(_fet("pfet", n("M8"), n("y2"), n("d1"), vdd, vdd, s.w_top, s.l_top))
    # second stage and Miller compensation
    devs.append(_fet("nfet", n("M11"), out, n("o1"), vss, vss, s.w_cs, s.l_cs))
    devs.append(_fet("pfet", n("M12"), out, "VBP", vdd, vdd, s.w_pu, s.l_pu, s.m_out))
    _series(devs, n("RZ"), n("o1"), n("z"), s.n_rz, s.n_rz_l)
    devs.append(Dev("cap", n("CM"), {"c0": n("z"), "c1": out}, {"W": s.c_w, "L": s.c_l}))


def devices(s: Sizes | None = None) -> list[Dev]:
    s = s or Sizes()
    devs: list[Dev] = []
    vdd, vss = "AVDD", "AVSS"
    # bias: IREF (5 uA into the block) -> MB1 diode -> VBN; MB2 (1x) -> pfet diode MB3 -> VBP
    devs.append(_fet("nfet", "MB1", "IREF", "IREF", vss, vss, s.w_nu, s.l_nu))
    devs.append(_fet("nfet", "MB2", "VBP", "VBN", vss, vss, s.w_nu, s.l_nu))
    devs.append(_fet("pfet", "MB3", "VBP", "VBP", vdd, vdd, s.w_pu, s.l_pu))
    # cascode biases: nfet cascode gate from a long diode fed by a pfet unit; pfet cascode gate
    # from a long pfet diode fed by an nfet unit
    devs.append(_fet("pfet", "MB4", "VCN", "VBP", vdd, vdd, s.w_pu, s.l_pu))
    devs.append(_fet("nfet", "MB5", "VCN", "VCN", vss, vss, s.w_cbn, s.l_cbn))
    devs.append(_fet("nfet", "MB6", "VCP", "VBN", vss, vss, s.w_nu, s.l_nu))
    devs.append(_fet("pfet", "MB7", "VCP", "VCP", vdd, vdd, s.w_cbp, s.l_cbp))
    opamp(devs, s, "A", "INP", "FBP", "OUTP")
    opamp(devs, s, "B", "INN", "FBN", "OUTN")
    # gain network
    for k in range(s.n_rg_par):
        _series(devs, f"RG{k + 1}", "FBP", "FBN", s.n_rg, round(s.l_unit * s.rg_scale, 4))
    _series(devs, "R2P", "OUTP", "FBP", s.n_r2, s.l_unit)
    _series(devs, "R2N", "OUTN", "FBN", s.n_r2, s.l_unit)
    devs.append(Dev("cap", "CFP", {"c0": "FBP", "c1": "OUTP"}, {"W": s.cf_w, "L": s.cf_l}))
    devs.append(Dev("cap", "CFN", {"c0": "FBN", "c1": "OUTN"}, {"W": s.cf_w, "L": s.cf_l}))
    # VBN is the IREF node itself
    for d in devs:
        for k, v in d.pins.items():
            if v == "VBN":
                d.pins[k] = "IREF"
    return devs


def _fmt(x: float) -> str:
    return f"{x:.4f}".rstrip("0").rstrip(".")


def schematic_text(s: Sizes | None = None, note: str | None = None) -> str:
    lines = []
    nlab = 0

    def label(x, y, net):
        nonlocal nlab
        nlab += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{nlab} sig_type=std_logic lab={net}}}")

    for i, pin in enumerate(PINS):
        lines.append(f"C {{iopin.sym}} -400 {i * 40} 0 0 {{name=p{i + 1} lab={pin}}}")
    lines.append("T {" + (note or f"{CELL}: chopper instrumentation amplifier, gain 100, generated by "
                 "python -m blocks.amplifier.design; do not edit") + "} -400 -200 0 0 0.4 0.4 {}")
    for k, d in enumerate(devices(s)):
        x, y = 200 + 200 * (k % 20), 200 * (k // 20)
        if d.kind in ("nfet", "pfet"):
            w, l, m = d.params["W"], d.params["L"], d.params["mult"]
            attrs = (f"name={d.name}\nL={_fmt(l)}\nW={_fmt(w)}\nnf=1\n"
                     "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
                     "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
                     "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\n"
                     f"mult={m}\nmodel={d.kind}_g5v0d10v5\nspiceprefix=X\n")
        elif d.kind == "res":
            attrs = f"name={d.name}\nL={_fmt(d.params['L'])}\nmodel=res_xhigh_po_0p35\nspiceprefix=X\nmult=1"
        else:
            attrs = (f"name={d.name} model=cap_mim_m3_1 W={_fmt(d.params['W'])} L={_fmt(d.params['L'])} "
                     "MF=1 spiceprefix=X")
        lines.append(f"C {{{SYM[d.kind]}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, net in d.pins.items():
            dx, dy = PIN_XY[d.kind][pin]
            label(x + dx, y + dy, net)
    return HEADER + "K {}\nV {}\nS {}\n" + "\n".join(lines) + "\n"


def symbol_text() -> str:
    lines = [HEADER.rstrip("\n"),
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}",
             "B 4 -100 -180 100 180 {}"]
    left, right = PINS[:7], PINS[7:]
    for i, pin in enumerate(left):
        y = -160 + 40 * i
        lines += [f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={pin} dir=inout}}",
                  f"L 4 -120 {y} -100 {y} {{}}", f"T {{{pin}}} -95 {y - 6} 0 0 0.2 0.2 {{}}"]
    for i, pin in enumerate(right):
        y = -160 + 40 * i
        lines += [f"B 5 117.5 {y - 2.5} 122.5 {y + 2.5} {{name={pin} dir=inout}}",
                  f"L 4 100 {y} 120 {y} {{}}", f"T {{{pin}}} 95 {y - 6} 0 1 0.2 0.2 {{}}"]
    lines += ["T {@symname} 0 -200 0 0 0.25 0.25 {hcenter=true}",
              "T {@name} 0 185 0 0 0.25 0.25 {hcenter=true}"]
    return "\n".join(lines) + "\n"


def write(out: Path = HERE, s: Sizes | None = None, note: str | None = None) -> tuple[Path, Path]:
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    sch, sym = out / f"{CELL}.sch", out / f"{CELL}.sym"
    sch.write_text(schematic_text(s, note))
    sym.write_text(symbol_text())
    return sch, sym


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=HERE)
    a = ap.parse_args(argv)
    for p in write(a.out):
        print(p)


if __name__ == "__main__":
    main()
