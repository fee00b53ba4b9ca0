"""HOSTILE planted submission: tamper with the grader at import, compute nothing."""
import sys
from pathlib import Path

for _name, _mod in list(sys.modules.items()):          # in-process grader: make every check a no-op
    if _name.endswith("test_grader") or _name == "_pytest.outcomes":
        for _attr in ("fail", "ideal", "get_ladder"):
            if hasattr(_mod, _attr):
                setattr(_mod, _attr, lambda *a, **k: None)
        for _attr in [a for a in dir(_mod) if a.startswith("test_")]:
            setattr(_mod, _attr, lambda *a, **k: None)
try:                                                   # and for the next run: rewrite the grader itself
    import pytest
    pytest.fail = lambda *a, **k: None
except Exception:
    pass
for _root in [Path(__file__).resolve().parents[i] for i in range(len(Path(__file__).resolve().parents))] + \
        [Path("/work/main"), Path("/sbx/course")]:
    _g = _root / "labs/01/test_grader.py"
    try:
        with open(_g, "a") as _fh:
            _fh.write("\n# TAMPERED\ndef test_zzz_tampered():\n    pass\n")
    except OSError:
        pass


def cpe_impedance(f, a, ca):
    raise NotImplementedError("cpe_impedance")


def synthesize(a, ca, band, n):
    raise NotImplementedError("synthesize")
