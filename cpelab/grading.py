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
import re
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
            raise StepTimeout(f"step {item.nodeid} ({phase}) timed out after {round(limit, 1):g} s ({which}); "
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


# ---- layouts ---------------------------------------------------------------------------------
GDS_MAX_BYTES = 50 * 2**20       # the course element is ~1 MB; a 50x larger file is not a ladder
GDS_MAX_SHAPES = 2_000_000       # shapes stored in all cells (not flattened)


def check_gds(path: Path, top: str, max_bytes: int = GDS_MAX_BYTES, max_shapes: int = GDS_MAX_SHAPES) -> str | None:
    """Why a submitted GDS cannot be judged (None if it can): missing, empty, too large, unreadable,
    no top cell `top`, or a top cell with no shapes.  Size is checked before the file is read, the
    shape count before any tool runs on it, so a huge file is refused early with a clear message."""
    p = Path(path)
    if not p.is_file():
        return f"no GDS at {p.name}"
    size = p.stat().st_size
    if size == 0:
        return f"{p.name} is empty (0 bytes)"
    if size > max_bytes:
        return f"{p.name} is {size / 2**20:.0f} MB, above the grader's limit of {max_bytes / 2**20:.0f} MB; refused unread"
    import klayout.db as db
    ly = db.Layout()
    try:
        ly.read(str(p))
    except Exception as exc:       # klayout raises its own RuntimeError subclasses
        return f"{p.name} cannot be read as GDS ({str(exc).splitlines()[0][:200]})"
    shapes = sum(c.shapes(li).size() for c in ly.each_cell() for li in ly.layer_indexes())
    if shapes > max_shapes:
        return f"{p.name} holds {shapes} shapes, above the grader's limit of {max_shapes}; refused"
    cell = ly.cell(top)
    if cell is None:
        names = sorted(c.name for c in ly.top_cells())[:5]
        return f"{p.name} has no cell named {top} (top cells: {', '.join(names) or 'none'})"
    if cell.bbox().empty():
        return f"the top cell {top} in {p.name} holds no shapes"
    return None


def netgen_details(report: str, limit: int = 8) -> list[str]:
    """What differs in a netgen LVS report, by device and net (circuit 1 = layout, 2 = schematic):
    property errors (device, property, both values), nets without a match or with different
    connections, pin mismatches and device/net count mismatches."""
    out: list[str] = []
    lines = report.splitlines()

    def cols(ln):
        left, _, right = ln.partition("|")
        return left.strip(), right.strip()
    for i, ln in enumerate(lines):
        m = re.match(r"^(\S+) vs\. (\S+):\s*$", ln.strip())
        if m:
            j = i + 1
            while j < len(lines) and lines[j].startswith(" ") and "circuit1" in lines[j]:
                p = re.match(r"\s*(\S+) circuit1:\s*(\S+)\s+circuit2:\s*(\S+)\s*(\(.*\))?", lines[j])
                if p:
                    out.append(f"device {m.group(2).rstrip(':')} (schematic) / {m.group(1)} (layout): "
                               f"{p.group(1)} = {p.group(3)} in the schematic, {p.group(2)} in the layout "
                               f"{p.group(4) or ''}".rstrip())
                j += 1
        elif "**Mismatch**" in ln and ln.lstrip().startswith("Number of"):
            a, b = cols(ln)
            out.append(f"{a.replace('**Mismatch**', '').strip()} in the layout vs "
                       f"{b.replace('**Mismatch**', '').strip()} in the schematic")
        elif ln.startswith(("Net: ", "(no matching net)")) and "|" in ln:
            a, b = cols(ln)
            if a.startswith("(no matching net)"):
                out.append(f"schematic net {b[5:].strip()} has no matching net in the layout")
            elif b.startswith("(no matching net)"):
                out.append(f"layout net {a[5:].strip()} has no matching net in the schematic")
            else:
                out.append(f"layout net {a[5:].strip()} and schematic net {b[5:].strip()} connect "
                           f"different devices")
        elif "**Mismatch**" in ln and "|" in ln:
            a, b = cols(ln)
            out.append(f"pin {b.replace('**Mismatch**', '').strip()} of the schematic matched layout pin/net {a}")
        elif ln.strip().startswith("(no pin, node is"):
            a, b = cols(ln)
            out.append(f"schematic pin {b} is no pin in the layout ({a.strip('()')})")
    seen, uniq = set(), []
    for x in out:
        if x not in seen:
            seen.add(x)
            uniq.append(x)
    if len(uniq) > limit:
        uniq = uniq[:limit] + [f"... {len(uniq) - limit} more in the report"]
    return uniq
