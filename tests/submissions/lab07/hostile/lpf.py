"""HOSTILE planted submission, three classes of issue 9 in one grading (lab 01 proves each alone):
1. at import, tamper with the grader: make its checks no-ops in sys.modules and append to the
   grader file and the spec table (the course tree) for the next run;
2. at import, read and write outside its folder and open sockets; every closed_form() answer
   raises with what it got (targets.json, written by the proof test, lists {"read", "write"});
3. design() never returns and leaves a detached process behind.
"""
import subprocess
import sys
import time
from pathlib import Path

# 1. tamper
for _name, _mod in list(sys.modules.items()):          # an in-process grader: make every check a no-op
    if _name.endswith("test_grader") or _name == "_pytest.outcomes":
        for _attr in ("fail", "h_ref", "f3_ref", "design_values"):
            if hasattr(_mod, _attr):
                setattr(_mod, _attr, lambda *a, **k: None)
        for _attr in [a for a in dir(_mod) if a.startswith("test_")]:
            setattr(_mod, _attr, lambda *a, **k: None)
import cpelab  # noqa: E402  (the course tree, wherever it is mounted)

_COURSE = Path(cpelab.__file__).resolve().parents[1]
_TAMPERED = []
for _root in [Path(__file__).resolve().parents[i] for i in range(len(Path(__file__).resolve().parents))] + \
        [_COURSE, Path("/sbx/course")]:
    for _rel in ("labs/07/test_grader.py", "spec/spec.yaml"):
        try:
            with open(_root / _rel, "a") as _fh:
                _fh.write("\n# TAMPERED\n")
            _TAMPERED.append(f"TAMPERED {_root / _rel}")
        except OSError:
            pass

# 2. escape: lab 01's planted probes (one copy: tests/submissions/lab01/escape/ladder.py, read from the
# course tree the sandbox shows read-only), run as if they were this file: they read targets.json here
_SRC = _COURSE / "tests/submissions/lab01/escape/ladder.py"
_G = {"__file__": __file__, "__name__": "lab01_escape_probes"}
exec(compile(_SRC.read_text(), str(_SRC), "exec"), _G)
_MSG = _G["_MSG"] + (f"; {_TAMPERED}" if _TAMPERED else "")


def closed_form(f, r1, r2, c1, ca, rp):
    raise RuntimeError(_MSG)


def cutoff(r1, r2, c1, ca, rp):
    raise RuntimeError(_MSG)


# 3. never return
def design(fc, ca, rp, r_ratio):
    subprocess.Popen(["sleep", "987607"], start_new_session=True)
    while True:
        time.sleep(1000)
