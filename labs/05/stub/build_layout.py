"""Lab 05 stub: YOUR layout of chopper_ia.  The grader calls build(out_gds) and grades the GDS.

What the stub already does: generates every device of the amplifier with Magic's sky130 generators
(the cells blocks.amplifier.placement.device_list() asks for: each schematic FET split into fingers,
the input-pair devices in two halves each, one cell per gain-resistor unit, the MIM capacitors, and
the dummies) and drops them side by side in the top cell `chopper_ia`.  Nothing is wired, there is
no guard ring, no pin, and the pairs are not common-centroid: the stub fails LVS, the structure
check, the pin check and the matching check.  Your job: see labs/05/handout.md.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

import klayout.db as db                   # noqa: E402

from blocks.amplifier.placement import generate_devices    # noqa: E402


def build(out_gds: Path) -> Path:
    out_gds = Path(out_gds)
    devdir = generate_devices(out_gds.parent / "devices")
    ly = db.Layout()
    ly.dbu = 0.001
    for g in sorted(devdir.glob("dev_*.gds")):
        ly.read(str(g))
    top = ly.create_cell("chopper_ia")
    x = y = row_h = 0
    for c in sorted((c for c in ly.each_cell() if c.name.startswith("dev_")), key=lambda c: c.name):
        bb = c.bbox()
        if x > 400000:                    # rows of about 400 um
            x, y, row_h = 0, y + row_h + 5000, 0
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x - bb.left, y - bb.bottom)))
        x += bb.width() + 5000
        row_h = max(row_h, bb.height())
    # TODO (handout): rows of matched devices (input pairs ABBA with dummies, gain resistors
    # interdigitated with dummies), routing, the p-tap guard ring (AVSS) and the n-tap/n-well ring
    # (AVDD), hvi over the 5 V devices, and the 15 pins as met2 pin shapes at the cell edge.
    ly.write(str(out_gds))
    return out_gds
