"""The one place that calls the simulator.

Decks are ordinary ngspice netlists with a control block; `$PDK_ROOT` and `$MODELS` in a
deck are replaced before the run (ngspice does not expand environment variables in `.lib`).
Every run has a timeout; a failed or non-converging run raises SimulationError naming the
deck and the first error line of the log. Results are read from `wrdata` tables.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
DEFAULT_TIMEOUT = 300

_ERROR_PATTERNS = re.compile(
    r"(^error|error:|fatal|could not find|unknown subckt|no such|singular matrix|"
    r"timestep too small|doanalyses|not converge|gmin stepping failed|source stepping failed|"
    r"unable to find|cannot open|can't open|undefined)", re.I)


class SimulationError(RuntimeError):
    """ngspice is missing, failed, timed out or did not converge."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        raise SimulationError(
            f"SKY130 kit not found: {lib} does not exist (set PDK_ROOT to the folder holding sky130A)")
    return Path(root)


def combined_lib() -> Path:
    return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"


def ngspice_exe() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise SimulationError("ngspice is not on PATH: install ngspice (45 or newer) to run the benches")
    return exe


def first_error(log: str) -> str | None:
    lines = log.splitlines()
    for i, line in enumerate(lines):
        if _ERROR_PATTERNS.search(line) and "warning" not in line.lower():
            msg = line.strip()
            if msg.endswith(":"):   # "Error on line N ...:" - the cause is on the lines after
                rest = [x.strip() for x in lines[i + 1:i + 3] if x.strip()]
                msg = " ".join([msg] + [r[:200] for r in rest])
            return msg
    return None


def render(deck_text: str, models: str | Path | None = None) -> str:
    text = deck_text.replace("$PDK_ROOT", str(pdk_root()))
    return text.replace("$MODELS", str(models or combined_lib()))


def run(deck: str | Path, *, name: str | None = None, workdir: str | Path | None = None,
        timeout: float = DEFAULT_TIMEOUT, models: str | Path | None = None,
        expect: tuple[str, ...] = ()) -> Path:
    """Run one deck (a path or the netlist text) in batch mode; return its work folder.

    `expect` lists files the control block must write (wrdata); their absence is an error,
    which catches analyses that ngspice skipped without saying so.
    """
    exe = ngspice_exe()
    if isinstance(deck, Path) or (isinstance(deck, str) and "\n" not in deck):
        src = Path(deck)
        if not src.is_file():
            raise SimulationError(f"deck not found: {src}")
        text, label = src.read_text(), name or src.name
    else:
        text, label = deck, name or "deck"
    BUILD.mkdir(exist_ok=True)
    wd = Path(workdir) if workdir else Path(tempfile.mkdtemp(prefix="sim_", dir=BUILD))
    wd.mkdir(parents=True, exist_ok=True)
    cir = wd / (Path(label).stem + ".spice")
    cir.write_text(render(text, models))
    # ngspice sets its own OpenMP thread count (one per core, whatever OMP_NUM_THREADS says); with
    # the default spinning wait, parallel runs on few cores were 20-35x slower (a transient bench:
    # 1.6 s alone, 2 in parallel on 2 cores 125 s). Passive waiting removes that.
    env = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE")
    try:
        proc = subprocess.run([exe, "-b", cir.name], cwd=wd, capture_output=True, text=True,
                              timeout=timeout, env=env, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{label}: ngspice did not finish within {timeout:.0f} s "
                              f"(no convergence?); deck in {cir}") from None
    log = proc.stdout + proc.stderr
    (wd / "ngspice.log").write_text(log)
    err = first_error(log)
    missing = [f for f in expect if not (wd / f).is_file() or (wd / f).stat().st_size == 0]
    if proc.returncode != 0 or missing or (err and not expect):
        why = err or (f"did not write {', '.join(missing)}" if missing else f"exit code {proc.returncode}")
        raise SimulationError(f"{label}: ngspice failed: {why} (log: {wd / 'ngspice.log'})")
    return wd


def run_many(jobs: list[dict], workers: int | None = None) -> list[Path]:
    """Run independent decks in parallel, one ngspice process (one thread) each."""
    workers = workers or max(1, min(len(jobs), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda kw: run(**kw), jobs))


def read_table(path: str | Path) -> np.ndarray:
    """Read a wrdata file: columns x1 y1 x2 y2 ...; returns the 2-D array."""
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise SimulationError(f"cannot read simulator output {path}: {exc}") from None
    if data.size == 0:
        raise SimulationError(f"simulator output {path} is empty")
    return data
