"""Write the clock block's xschem schematics and symbols (the committed .sch/.sym are its output).

    python -m blocks.clocks.schematic

Cells (blocks/clocks/README.md):
  ls_1v8_3v3  one 1.8 -> 3.3 V level shifter: 01v8 input inverter on DVDD, cross-coupled
              pfet_g5v0d10v5 latch with nfet_g5v0d10v5 pull-downs, MOS capacitors that set the
              power-up state, two g5v0d10v5 inverter pairs driving OUT and OUTB.
  chop_div    symbol only: the divider's netlist is the yosys mapping of chop_div.sv to hd cells
              (blocks/clocks/synth.py), included by the benches.
  chop_clk    chop_div + two ls_1v8_3v3 -> PH1 PH1B PH2 PH2B.
Every instance pin is connected by a net label placed on the pin; no wires are needed.
tests/test_clocks_schematic.py fails when the committed files differ from this output.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\n"
# kit symbol pin offsets at rotation 0 (from the .sym pin boxes)
NPINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PPINS = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}
SYM = {"n18": ("sky130_fd_pr/nfet_01v8.sym", "nfet_01v8", NPINS),
       "p18": ("sky130_fd_pr/pfet_01v8_hvt.sym", "pfet_01v8_hvt", PPINS),
       "n5": ("sky130_fd_pr/nfet_g5v0d10v5.sym", "nfet_g5v0d10v5", NPINS),
       "p5": ("sky130_fd_pr/pfet_g5v0d10v5.sym", "pfet_g5v0d10v5", PPINS)}


@dataclass(frozen=True)
class Fet:
    name: str
    kind: str          # n18 p18 n5 p5
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    note: str = ""


# Level shifter sizing (README.md, "Level shifter").  IN high -> A low, B high -> OUT high.
# WN_PD is what the planted fault undersizes (tests/test_clocks_faults.py).
WN_PD, L_PD = 4.0, 0.5
LS_FETS = (
    Fet("MI1", "n18", "INB", "IN", "DVSS", "AVSS", 0.65, 0.15, "input inverter: body on the p-substrate (AVSS), source DVSS"),
    Fet("MI2", "p18", "INB", "IN", "DVDD", "DVDD", 1.0, 0.15, "input inverter"),
    Fet("MN1", "n5", "A", "IN", "AVSS", "AVSS", WN_PD, L_PD, "pull-down"),
    Fet("MN2", "n5", "B", "INB", "AVSS", "AVSS", WN_PD, L_PD, "pull-down"),
    Fet("MP1", "p5", "A", "B", "AVDD", "AVDD", 1.0, 0.5, "latch"),
    Fet("MP2", "p5", "B", "A", "AVDD", "AVDD", 1.0, 0.5, "latch"),
    Fet("MCA", "p5", "AVDD", "A", "AVDD", "AVDD", 2.0, 2.0, "power-up: A follows AVDD"),
    Fet("MCB", "n5", "AVSS", "B", "AVSS", "AVSS", 2.0, 2.0, "power-up: B held at AVSS"),
    Fet("MB1N", "n5", "C", "B", "AVSS", "AVSS", 1.0, 0.5, "OUT driver 1"),
    Fet("MB1P", "p5", "C", "B", "AVDD", "AVDD", 2.0, 0.5, "OUT driver 1"),
    Fet("MB2N", "n5", "OUT", "C", "AVSS", "AVSS", 6.0, 0.5, "OUT driver 2"),
    Fet("MB2P", "p5", "OUT", "C", "AVDD", "AVDD", 12.0, 0.5, "OUT driver 2"),
    Fet("MB3N", "n5", "D", "A", "AVSS", "AVSS", 1.0, 0.5, "OUTB driver 1"),
    Fet("MB3P", "p5", "D", "A", "AVDD", "AVDD", 2.0, 0.5, "OUTB driver 1"),
    Fet("MB4N", "n5", "OUTB", "D", "AVSS", "AVSS", 6.0, 0.5, "OUTB driver 2"),
    Fet("MB4P", "p5", "OUTB", "D", "AVDD", "AVDD", 12.0, 0.5, "OUTB driver 2"),
)
LS_PINS = (("IN", "in"), ("OUT", "out"), ("OUTB", "out"), ("DVDD", "inout"), ("DVSS", "inout"),
           ("AVDD", "inout"), ("AVSS", "inout"))
DIV_PINS = (("MCLK", "in"), ("RSTB", "in"), ("PH1", "out"), ("PH2", "out"), ("DVDD", "inout"),
            ("DVSS", "inout"))
CLK_PINS = (("MCLK", "in"), ("RSTB", "in"), ("PH1", "out"), ("PH1B", "out"), ("PH2", "out"),
            ("PH2B", "out"), ("DVDD", "inout"), ("DVSS", "inout"), ("AVDD", "inout"), ("AVSS", "inout"))


def _fmt(x: float) -> str:
    return f"{x:.3f}".rstrip("0").rstrip(".")


class Sheet:
    def __init__(self, title: str):
        self.lines = [HEADER + "K {}\nV {}\nS {}\nE {}",
                      f"T {{{title}}} -200 -260 0 0 0.3 0.3 {{}}"]
        self.n = 0

    def label(self, x, y, net):
        self.n += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.n} sig_type=std_logic lab={net}}}")

    def pins(self, pins):
        for i, (p, d) in enumerate(pins):
            sym = {"in": "ipin.sym", "out": "opin.sym"}.get(d, "iopin.sym")
            self.lines.append(f"C {{{sym}}} -200 {i * 40} 0 0 {{name=p{i + 1} lab={p}}}")

    def fet(self, x, y, f: Fet):
        sym, model, pins = SYM[f.kind]
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={f.name}\nL={_fmt(f.l)}\nW={_fmt(f.w)}\nnf=1\n"
                          f"mult=1\nmodel={model}\nspiceprefix=X\n}}")
        for pin, net in zip("DGSB", (f.d, f.g, f.s, f.b)):
            dx, dy = pins[pin]
            self.label(x + dx, y + dy, net)
        if f.note:
            self.lines.append(f"T {{{f.note}}} {x - 60} {y + 45} 0 0 0.15 0.15 {{}}")

    def inst(self, x, y, sym, name, pins, nets):
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name}}}")
        for i, ((p, _), net) in enumerate(zip(pins, nets)):
            left = i < (len(pins) + 1) // 2
            yy = y - 60 + 20 * (i if left else i - (len(pins) + 1) // 2)
            self.label(x - 100 if left else x + 100, yy, net)

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"


def symbol(cell: str, pins, kind: str = "subcircuit", body: str = "") -> str:
    n = len(pins)
    half = (n + 1) // 2
    h = 20 * max(half, 3) + 20
    fmt = ('format="@name @pinlist @symname"' if kind == "subcircuit"
           else f'format="@name @pinlist {cell}"')
    out = [HEADER.rstrip("\n"),
           f"K {{type={kind}\n{fmt}\ntemplate=\"name=x1\"\n}}", "V {}", "S {}", "E {}",
           f"B 4 -80 -80 80 {h - 60} {{}}"]
    for i, (p, d) in enumerate(pins):
        left = i < half
        y = -60 + 20 * (i if left else i - half)
        x = -100 if left else 100
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d}}}")
        out.append(f"L 4 {x} {y} {x + 20 if left else x - 20} {y} {{}}")
        out.append(f"T {{{p}}} {x + 25 if left else x - 25} {y - 6} 0 {0 if left else 1} 0.2 0.2 {{}}")
    out.append(f"T {{@symname}} 0 -100 0 0 0.25 0.25 {{hcenter=true}}")
    out.append(f"T {{@name}} 0 {h - 55} 0 0 0.25 0.25 {{hcenter=true}}")
    if body:
        out.append(f"T {{{body}}} 0 -10 0 0 0.15 0.15 {{hcenter=true}}")
    return "\n".join(out) + "\n"


def ls_sch() -> str:
    s = Sheet("ls_1v8_3v3: 1.8 -> 3.3 V level shifter, generated by python -m blocks.clocks.schematic; do not edit")
    s.pins(LS_PINS)
    for i, f in enumerate(LS_FETS):
        s.fet(100 + 160 * (i % 4), 160 * (i // 4), f)
    return s.text()


def clk_sch() -> str:
    s = Sheet("chop_clk: MCLK/128 -> non-overlapping 3.3 V chopper phases, generated by "
              "python -m blocks.clocks.schematic; do not edit")
    s.pins(CLK_PINS)
    s.inst(200, 0, "chop_div.sym", "xdiv", DIV_PINS, ("MCLK", "RSTB", "P1L", "P2L", "DVDD", "DVSS"))
    s.inst(500, 0, "ls_1v8_3v3.sym", "xls1", LS_PINS, ("P1L", "PH1", "PH1B", "DVDD", "DVSS", "AVDD", "AVSS"))
    s.inst(500, 250, "ls_1v8_3v3.sym", "xls2", LS_PINS, ("P2L", "PH2", "PH2B", "DVDD", "DVSS", "AVDD", "AVSS"))
    return s.text()


FILES = {
    "ls_1v8_3v3.sch": ls_sch,
    "ls_1v8_3v3.sym": lambda: symbol("ls_1v8_3v3", LS_PINS, body="1.8 -> 3.3 V"),
    "chop_div.sym": lambda: symbol("chop_div", DIV_PINS, kind="primitive",
                                   body="hd cells from chop_div.sv (yosys)"),
    "chop_clk.sch": clk_sch,
    "chop_clk.sym": lambda: symbol("chop_clk", CLK_PINS, body="MCLK/128, 3.3 V phases"),
}


def generate(out: Path = HERE) -> list[Path]:
    paths = []
    for name, fn in FILES.items():
        p = Path(out) / name
        p.write_text(fn())
        paths.append(p)
    return paths


if __name__ == "__main__":
    for p in generate():
        print(p)
