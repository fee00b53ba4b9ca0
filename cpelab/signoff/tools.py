"""Running the sign-off tools: kit paths, one subprocess call with a timeout and a log, and the
Magic / netgen scripts of flow/ run with their variables in the environment.

Magic and netgen exit 0 on failure, so callers parse the reports; a missing tool, a timeout or a
script that wrote nothing raises FlowError naming the log.
"""
from __future__ import annotations

import os
import subprocess
import time
from pathlib import Path

from ..spice import ROOT

FLOW = ROOT / "flow"


class FlowError(RuntimeError):
    """A sign-off tool is missing, timed out, or wrote no result."""


# the kit hook: each kit's Magic rc file, netgen setup and KLayout DRC deck under $PDK_ROOT/<kit>.
# A cell names its kit (cpelab.signoff.Cell.kit, default sky130A); None = the kit has no such file
# the flow can use (the cell then brings its own runner, e.g. Cell.klayout_drc).
KITS = {
    "sky130A": {"magicrc": "libs.tech/magic/sky130A.magicrc", "netgen": "libs.tech/netgen/sky130A_setup.tcl",
                "klayout": "libs.tech/klayout/drc/sky130A_mr.drc"},
    "ihp-sg13g2": {"magicrc": "libs.tech/magic/ihp-sg13g2.magicrc",
                   "netgen": "libs.tech/netgen/ihp-sg13g2_setup.tcl", "klayout": None},
}
DEFAULT_KIT = "sky130A"


def pdk(kit: str = DEFAULT_KIT) -> Path:
    if kit not in KITS:
        raise FlowError(f"unknown kit {kit!r} (known: {', '.join(KITS)})")
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit


def _kit_file(kit: str, what: str) -> Path:
    rel = KITS[kit][what] if kit in KITS else None
    if rel is None:
        raise FlowError(f"kit {kit} has no {what} file the flow can use")
    p = pdk(kit) / rel
    if not p.is_file():
        raise FlowError(f"{p} does not exist (kit {kit} not installed under PDK_ROOT?)")
    return p


def magicrc(kit: str = DEFAULT_KIT) -> Path:
    return _kit_file(kit, "magicrc")


def netgen_setup(kit: str = DEFAULT_KIT) -> Path:
    return _kit_file(kit, "netgen")


def klayout_deck(kit: str = DEFAULT_KIT) -> Path:
    return _kit_file(kit, "klayout")


def run(cmd, cwd: Path, timeout: float, log: Path, env: dict | None = None) -> str:
    """Run `cmd` in `cwd`; write stdout+stderr, exit code and wall time to `log`; return the output."""
    t0 = time.time()
    full_env = dict(os.environ, **{k: str(v) for k, v in (env or {}).items()})
    try:
        p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, timeout=timeout, stdin=subprocess.DEVNULL, env=full_env)
    except subprocess.TimeoutExpired as e:
        raise FlowError(f"{cmd[0]} timed out after {timeout} s (log {log})") from e
    except FileNotFoundError as e:
        raise FlowError(f"{cmd[0]} not on PATH") from e
    log.write_text(p.stdout + f"\n# rc={p.returncode} wall={time.time() - t0:.1f}s\n")
    return p.stdout


def magic(script: str, cwd: Path, env: dict, timeout: float = 600, log: str | None = None,
          kit: str = DEFAULT_KIT) -> str:
    """Run flow/magic/<script> in batch Magic inside `cwd` with `env` (see the script's header)."""
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = FLOW / "magic" / script
    if not tcl.is_file():
        raise FlowError(f"Magic script {tcl} is missing")
    env = {"PDK_ROOT": pdk(kit).parent, "PDK": kit, **env}
    (cwd / "env.txt").write_text("".join(f"{k}={v}\n" for k, v in env.items()))
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc(kit)), str(tcl)],
               cwd, timeout, cwd / (log or f"{Path(script).stem}.log"), env)


def netgen(script: str, cwd: Path, env: dict, timeout: float = 600, log: str = "netgen.log") -> str:
    """Run flow/netgen/<script> in batch netgen inside `cwd` with `env`."""
    cwd = Path(cwd).resolve()
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = FLOW / "netgen" / script
    if not tcl.is_file():
        raise FlowError(f"netgen script {tcl} is missing")
    return run(["netgen", "-batch", "source", str(tcl)], cwd, timeout, cwd / log, env)
