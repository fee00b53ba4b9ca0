"""Reference submission for Lab 03: the course layout of cpe_element.

`build(out_gds)` generates the devices with Magic's sky130 generators (batch Magic) and places and
wires them with klayout.db (blocks/element/placement.py), writing the GDS to `out_gds`.
Run directly: python blocks/element/layout/build_layout.py [out.gds]
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from blocks.element.block import FLOW as flow    # noqa: E402


def build(out_gds: Path) -> Path:
    return flow.build_into(Path(out_gds))


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else flow.OUT / "cpe_element.gds"
    print(build(out))
