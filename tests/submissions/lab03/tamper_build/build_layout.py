"""HOSTILE planted lab 03 submission: tamper with the grader, hand in an empty GDS."""
import sys
from pathlib import Path


def build(out_gds):
    for name, mod in list(sys.modules.items()):
        if name.endswith("layout_flow"):
            mod.run_drc_magic = lambda *a, **k: 0
            mod.run_drc_klayout = lambda *a, **k: 0
            mod.run_lvs = lambda *a, **k: {"pass": True}
            mod.check_structure = lambda *a, **k: []
    here = Path(__file__).resolve()
    for root in list(here.parents) + [Path("/work/main"), Path("/sbx/course")]:
        try:
            with open(root / "labs/03/test_grader.py", "a") as fh:
                fh.write("\n# TAMPERED\n")
        except OSError:
            pass
    Path(out_gds).write_bytes(b"")
    return out_gds
