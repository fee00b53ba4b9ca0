"""Helpers shared by the lab graders (labs 01-03, and labs 04+ inherit them).

- `submission_dir`: the folder to grade (--submission, $LAB_SUBMISSION, or the lab's stub).
- Student code is never imported here: see cpelab.sandbox (run it) and cpelab.netlist_filter
  (accept a student netlist/schematic).
- `require`: a missing tool or kit gives one line naming it (pytest.exit), not a traceback.
- `Limits`: a per-step timeout for every grader test (setup and call, so long session fixtures
  count as the step that first needs them) and a wall limit for the whole lab.  On a timeout every
  process the grader started (simulator, Magic, netgen, KLayout, the sandbox) is killed and the
  message names the step and says why that matters.
- `fresh_dir`: an emptied work folder (no output of an earlier run can be read back).
- `check_logs`: an error line in a simulator log fails the run even when its output files exist.
"""
from __future__ import annotations

import os
import shutil
import signal
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class SubmissionError(RuntimeError):
    """The submission cannot be graded: missing file, import failure, wrong interface."""


class StepTimeout(Exception):
    """A grader step ran past its limit (raised from the alarm handler)."""


def submission_dir(lab: str, option: str | None = None, aliases: dict | None = None) -> Path:
    """Folder to grade: --submission, else $LAB_SUBMISSION, else the lab's stub."""
    raw = option or os.environ.get("LAB_SUBMISSION") or "stub"
    known = {"reference": ROOT / "reference" / f"lab{lab}", "stub": ROOT / "labs" / lab / "stub"}
    known.update(aliases or {})
    path = Path(known.get(raw, Path(raw))).resolve()
    if not path.is_dir():
        raise SubmissionError(f"submission folder {path} does not exist")
    return path


# ---- tools and kit -------------------------------------------------------------------------
TOOL_PACKAGES = {"bwrap": "Debian package bubblewrap (make sandbox-setup)",
                 "setpriv": "Debian package util-linux", "ngspice": "ngspice 45 or newer",
                 "xschem": "xschem", "magic": "Magic 8.3", "netgen": "netgen 1.5", "klayout": "KLayout 0.30"}


def missing_requirement(tools=(), kit: bool = False) -> str | None:
    """One line naming the first missing tool or kit, or None when all are there."""
    for t in tools:
        if not shutil.which(os.environ.get(f"CPELAB_{t.upper()}", t)):
            return f"required tool '{t}' is not on PATH (install {TOOL_PACKAGES.get(t, t)}); nothing was graded"
    if kit:
        root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        for rel in ("sky130A/libs.tech/combined/sky130.lib.spice", "sky130A/libs.tech/magic/sky130A.magicrc"):
            if not (root / rel).is_file():
                return (f"SKY130 kit not found: {root / rel} does not exist (set PDK_ROOT to the folder "
                        f"holding sky130A); nothing was graded")
    return None


def require(tools=(), kit: bool = False):
    """Stop the whole pytest session with one line if a tool or the kit is missing."""
    import pytest
    msg = missing_requirement(tools, kit)
    if msg:
        pytest.exit(msg, returncode=1)


# ---- process control -----------------------------------------------------------------------
def _descendants(pid: int) -> list[int]:
    kids: dict[int, list[int]] = {}
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            stat = (d / "stat").read_text()
            ppid = int(stat.rsplit(")", 1)[1].split()[1])
        except (OSError, ValueError, IndexError):
            continue
        kids.setdefault(ppid, []).append(int(d.name))
    out, todo = [], [pid]
    while todo:
        for k in kids.get(todo.pop(), []):
            out.append(k)
            todo.append(k)
    return out


def kill_children() -> int:
    """SIGKILL every process this grader started (and their process groups); returns the count."""
    pids = _descendants(os.getpid())
    own = os.getpgrp()
    for p in pids:
        try:
            pg = os.getpgid(p)
            if pg != own:
                os.killpg(pg, signal.SIGKILL)
            os.kill(p, signal.SIGKILL)
        except OSError:
            pass
    return len(pids)


class Limits:
    """pytest plugin: per-step timeout and a wall limit for the lab.

    Register from a lab's conftest: `pytest_configure(config): config.pluginmanager.register(
    Limits(step_s=..., wall_s=..., why=...), "limits")`.  Environment overrides (for staff):
    LAB_STEP_TIMEOUT, LAB_WALL_LIMIT (seconds)."""

    def __init__(self, step_s: float, wall_s: float, why: str):
        self.step_s = float(os.environ.get("LAB_STEP_TIMEOUT", step_s))
        self.wall_s = float(os.environ.get("LAB_WALL_LIMIT", wall_s))
        self.why = why
        self.t0 = time.monotonic()

    def _guard(self, item, phase):
        import pytest
        left = self.wall_s - (time.monotonic() - self.t0)
        if left <= 0:
            pytest.fail(f"step {item.nodeid} ({phase}) not started: the lab's wall limit of {self.wall_s:.0f} s "
                        f"is used up; {self.why}", pytrace=False)
        limit = min(self.step_s, left)
        which = "step limit" if limit == self.step_s else "remaining wall limit of the lab"

        def alarm(signum, frame):
            raise StepTimeout(f"step {item.nodeid} ({phase}) timed out after {limit:.0f} s ({which}); "
                              f"every tool process it started was killed; {self.why}")
        old = signal.signal(signal.SIGALRM, alarm)
        signal.setitimer(signal.ITIMER_REAL, limit)
        return old

    def _run(self, item, phase):
        import pytest
        old = self._guard(item, phase)
        try:
            outcome = yield
            exc = outcome.excinfo
            if exc is not None and isinstance(exc[1], StepTimeout):
                kill_children()
                outcome.force_exception(pytest.fail.Exception(str(exc[1]), pytrace=False))
        finally:
            signal.setitimer(signal.ITIMER_REAL, 0)
            signal.signal(signal.SIGALRM, old)

    def _wrap(phase):
        import pytest

        @pytest.hookimpl(hookwrapper=True)
        def hook(self, item):
            yield from self._run(item, phase)
        return hook

    pytest_runtest_setup = _wrap("setup")
    pytest_runtest_call = _wrap("call")
    del _wrap


def fresh_dir(path: Path) -> Path:
    """Empty `path` (created if needed) so no file of an earlier run can be read back."""
    path = Path(path)
    if path.is_symlink() or path.is_file():
        path.unlink()
    elif path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


def check_logs(workdirs, log_name: str = "ngspice.log") -> str | None:
    """First error line of any simulator log in `workdirs`, naming the folder; None if clean.
    cpelab.spice.run accepts a run whose expected files exist even if its log holds an error;
    a grader must not."""
    from .spice import first_error
    for wd in workdirs:
        log = Path(wd) / log_name
        if not log.is_file():
            return f"{wd}: the simulator wrote no log"
        err = first_error(log.read_text(errors="replace"))
        if err:
            return f"{Path(wd).name}: {err}"
    return None
