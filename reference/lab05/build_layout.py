"""Reference submission for Lab 05: the course layout of chopper_ia.

`build(out_gds)` generates the devices with Magic's sky130 generators (batch Magic) and places and
wires them with klayout.db (blocks/amplifier/placement.py: common-centroid input pairs with dummies,
interdigitated gain resistors with dummies, p-tap and n-tap guard rings), writing the GDS to `out_gds`.
Run directly: python reference/lab05/build_layout.py [out.gds]
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from blocks.amplifier.signoff import FLOW    # noqa: E402


def build(out_gds: Path) -> Path:
    return FLOW.build_into(Path(out_gds))


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else FLOW.OUT / "chopper_ia.gds"
    print(build(out))
