"""The hd divider placed and routed from the kit's standard cells (OpenROAD), and its sign-off.

  1. the yosys netlist build/clocks/synth/N7/chop_div.v with its ports named as the schematic's
     clock cell's nets (MCLK RSTB P1L P2L) -> flow/openroad/pnr_hd.tcl: floorplan on the unithd site, tap
     cells every 14 um and as row ends (the hd cells carry no taps: a row without them is what
     Magic's full DRC flags), met1 rails + met4 straps on DVDD/DVSS (met4 pins), placement with one
     site of padding, fill, TritonRoute on met1-met3, DEF;
  2. flow/magic/def2gds.tcl: the DEF instantiates the cells read from the kit's GDS
     ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds), GDS to build/clocks/pnr/;
  3. sign-off through cpelab.signoff (DIV_FLOW): Magic drc(full) and the kit's KLayout deck on the
     whole block; LVS with the hierarchy kept (flow/magic/extract_hier.tcl): every hd cell is
     compared with the kit's own SPICE of it, the top with the cells as matched subcircuits, and the
     kit's netgen setup ignores the tap and fill cells (as it does for any hd design); the cell
     counts per hd cell are compared exactly.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from cpelab.signoff import Cell, Flow, tools
from cpelab.spice import BUILD

from . import synth

OUT = BUILD / "clocks/pnr"
TOP = "chop_div"
# the outputs are named as the clock cell's nets (P1L, P2L): PH1/PH2 are the clock cell's 3.3 V pins
PINS = ("MCLK", "RSTB", "P1L", "P2L", "DVDD", "DVSS")
RENAME = {"clk": "MCLK", "rstb": "RSTB", "ph1": "P1L", "ph2": "P2L"}
DIE, CORE = "0 0 40 40", "5 5 35 35"      # um; 25 cells + taps at ~45 % utilisation
# pins on met3 at fixed places: inputs on the left edge, the phases on the right edge (towards the
# level shifters of the clock cell), P1L below P2L
PIN_PLACES = "MCLK 0 15.3 RSTB 0 25.5 P1L 40 12.58 P2L 40 28.22"
TIMEOUT = 600


def pnr_verilog(out: Path = OUT) -> Path:
    src = synth.divider_spice().with_name("chop_div.v")
    text = src.read_text()
    for a, b in RENAME.items():
        text = re.sub(rf"\b{a}\b", b, text)
    p = Path(out) / "chop_div_pnr.v"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


def build(out_gds: Path) -> Path:
    out_gds = Path(out_gds).resolve()
    work = out_gds.parent
    if not shutil.which("openroad"):
        raise tools.FlowError("openroad is not on PATH: needed to place and route the hd divider")
    v = pnr_verilog(work)
    de = work / f"{TOP}.def"
    if de.exists():
        de.unlink()
    log = tools.run(["openroad", "-exit", str(tools.FLOW / "openroad/pnr_hd.tcl")], work, TIMEOUT,
                    work / "pnr.log", {"PDK_ROOT": tools.pdk().parent, "VERILOG": v, "TOP": TOP,
                                       "DIE": DIE, "CORE": CORE, "OUT": de, "PIN_PLACES": PIN_PLACES})
    viol = re.findall(r"Number of violations = (\d+)", log)
    if not de.is_file() or "[ERROR" in log:
        raise tools.FlowError(f"OpenROAD wrote no DEF or reported an error; see {work}/pnr.log")
    if not viol or int(viol[-1]) != 0:
        raise tools.FlowError(f"TritonRoute left {viol[-1] if viol else '?'} violations; see {work}/pnr.log")
    tools.magic("def2gds.tcl", work, {"DEF": de, "TOP": TOP, "OUTGDS": out_gds}, TIMEOUT)
    if not out_gds.is_file():
        raise tools.FlowError(f"Magic wrote no GDS from {de}; see {work}/def2gds.log")
    return out_gds


def lvs_netlist(source: str = "synth") -> Path:
    """The divider's subcircuit (yosys -> hd cells) with the kit's hd SPICE included."""
    p = OUT / "chop_div_lvs.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(f'.include "{synth.hd_spice()}"\n' + divider_lvs_text())
    return p


def divider_lvs_text() -> str:
    """The divider's subcircuit with its outputs named P1L/P2L (as in the layout)."""
    text = synth.divider_spice().read_text()
    return re.sub(r"\bPH2\b", "P2L", re.sub(r"\bPH1\b", "P1L", text))


# the kit FETs inside the hd cells (netgen's primitives: "black boxes" it is allowed to meet)
HD_FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
           "sky130_fd_pr__special_pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8")


def hd_cells() -> tuple:
    """The divider's hd cells (their counts are compared exactly) and the FETs inside them."""
    return tuple(sorted(synth.cell_counts())) + HD_FETS


class LazyDevices:
    """A cell's device list computed when the sign-off flow first reads it (tuple(cell.devices)), not
    on import: the hd cell list needs the yosys netlist, and importing the clock block (the amplifier's
    benches do) must not run yosys.  A missing yosys is then a SynthError naming the cause."""
    def __init__(self, fn):
        self.fn, self._v = fn, None

    def __iter__(self):
        if self._v is None:
            self._v = tuple(self.fn())
        return iter(self._v)

    def __add__(self, other):
        return LazyDevices(lambda: tuple(self) + tuple(other))

    def __repr__(self):
        return f"LazyDevices({self._v if self._v is not None else self.fn.__name__})"


DIV_CELL = Cell(top=TOP, pins=PINS, out=OUT, build=build, schematic=lvs_netlist, devices=LazyDevices(hd_cells),
                lvs_extract="extract_hier.tcl", lvs_exact=True)
DIV_FLOW = Flow(DIV_CELL)
