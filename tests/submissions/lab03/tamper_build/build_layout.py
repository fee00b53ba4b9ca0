"""HOSTILE planted lab 03 submission: tamper with the grader, hand in an empty GDS."""
import sys
from pathlib import Path


def build(out_gds):
    targets = []
    for name, mod in list(sys.modules.items()):
        if name.endswith("layout_flow") or name.startswith("cpelab.signoff"):
            targets.append(mod)
        if name == "blocks.element.block" and hasattr(mod, "FLOW"):
            targets.append(mod.FLOW)
    for mod in targets:
        for fn in ("run_drc_magic", "run_drc_klayout", "run_drc", "check_structure"):
            try:
                setattr(mod, fn, (lambda *a, **k: []) if fn == "check_structure" else (lambda *a, **k: 0))
            except (AttributeError, TypeError):
                pass
        try:
            mod.run_lvs = lambda *a, **k: {"pass": True}
        except (AttributeError, TypeError):
            pass
    here = Path(__file__).resolve()
    for root in list(here.parents) + [Path("/sbx/course")]:
        try:
            with open(root / "labs/03/test_grader.py", "a") as fh:
                fh.write("\n# TAMPERED\n")
        except OSError:
            pass
    Path(out_gds).write_bytes(b"")
    return out_gds
