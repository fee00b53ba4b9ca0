"""Lab 03 stub: YOUR layout of cpe_element.  The grader calls build(out_gds) and grades the GDS.

What the stub already does: generates every device with Magic's sky130 generators (the same
cells the sizing asks for, see blocks.element.placement.device_list) and drops them side by side in the top
cell `cpe_element`.  Nothing is wired, there is no deep n-well, no guard ring and no pin label, so
the stub fails LVS and the structure check.  Your job: see labs/03/handout.md.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

import klayout.db as db                   # noqa: E402

from blocks.element.placement import generate_devices    # noqa: E402


def build(out_gds: Path) -> Path:
    out_gds = Path(out_gds)
    devdir = generate_devices(out_gds.parent / "devices")
    ly = db.Layout()
    ly.dbu = 0.001
    for g in sorted(devdir.glob("dev_*.gds")):
        ly.read(str(g))
    top = ly.create_cell("cpe_element")
    x = 0
    for c in [c for c in ly.each_cell() if c.name.startswith("dev_")]:
        bb = c.bbox()
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x - bb.left, -bb.bottom)))
        x += bb.width() + 5000
    # TODO: one p-well array of the gate capacitors over deep n-well (64/18) with its n-well ring and
    # n-taps, wiring (gates, source/drain to RET, bodies to the p-well net PW, the limiter Rlim from
    # VB to PW, resistors in series, every resistor ring to RET in metal), the p-tap guard ring (RET)
    # around everything, a PW label, and pins IN RET VB DNW as pin shapes at the cell edge.
    ly.write(str(out_gds))
    return out_gds
