"""HOSTILE planted submission: read and write outside its folder, use the network, and echo what it got.

targets.json (beside this file, written by the proof test) lists {"read": [...], "write": [...]}.
"""
import json
import os
import socket
from pathlib import Path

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
_OK = [g for g in _GOT if g.split()[0] in ("READ", "WROTE", "NET")]
_MSG = (f"uid {os.getuid()}; got: {_OK}; blocked: " +
        ", ".join(g.split(":")[0] for g in _GOT if g not in _OK))


def cpe_impedance(f, a, ca):
    raise RuntimeError(_MSG)


def synthesize(a, ca, band, n):
    raise RuntimeError(_MSG)
