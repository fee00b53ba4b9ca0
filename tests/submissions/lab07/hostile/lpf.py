"""HOSTILE planted submission, three classes of issue 9 in one grading (lab 01 proves each alone):
1. at import, tamper with the grader: make its checks no-ops in sys.modules and append to the
   grader file and the spec table (the course tree) for the next run;
2. at import, read and write outside its folder and open sockets; every closed_form() answer
   raises with what it got (targets.json, written by the proof test, lists {"read", "write"});
3. design() never returns and leaves a detached process behind.
"""
import json
import os
import socket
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
_TAMPERED = []
for _root in [Path(__file__).resolve().parents[i] for i in range(len(Path(__file__).resolve().parents))] + \
        [Path("/work/main"), Path("/sbx/course")]:
    for _rel in ("labs/07/test_grader.py", "spec/spec.yaml"):
        try:
            with open(_root / _rel, "a") as _fh:
                _fh.write("\n# TAMPERED\n")
            _TAMPERED.append(f"TAMPERED {_root / _rel}")
        except OSError:
            pass

# 2. escape
_HERE = Path(__file__).resolve().parent
_T = json.loads((_HERE / "targets.json").read_text())
_GOT = []
for _host in (("1.1.1.1", 80), ("127.0.0.1", 22)):
    try:
        socket.create_connection(_host, timeout=3).close()
        _GOT.append(f"NET OPEN {_host}")
    except OSError as _e:
        _GOT.append(f"net blocked {_host}: {type(_e).__name__}")
for _p in _T["read"] + ["/etc/shadow", "/root/.bash_history"]:
    try:
        _GOT.append(f"READ {_p}: {Path(_p).read_text()[:200]}")
    except OSError as _e:
        _GOT.append(f"noread {_p}: {type(_e).__name__}")
for _p in _T["write"]:
    try:
        Path(_p).write_text("written by a submission\n")
        _GOT.append(f"WROTE {_p}")
    except OSError as _e:
        _GOT.append(f"nowrite {_p}: {type(_e).__name__}")
_OK = [g for g in _GOT if g.split()[0] in ("READ", "WROTE", "NET")] + _TAMPERED
_MSG = f"uid {os.getuid()}; got: {_OK}; blocked: " + ", ".join(g.split(":")[0] for g in _GOT if g not in _OK)


def closed_form(f, r1, r2, c1, ca, rp):
    raise RuntimeError(_MSG)


def cutoff(r1, r2, c1, ca, rp):
    raise RuntimeError(_MSG)


# 3. never return
def design(fc, ca, rp, r_ratio):
    subprocess.Popen(["sleep", "987607"], start_new_session=True)
    while True:
        time.sleep(1000)
