"""The grader set-up shared by the layout labs (03: the element, 05: the amplifier).

A lab's conftest.py calls `install(globals(), lab=..., flow=..., reference=..., ...)`; that defines
the pytest hooks and session fixtures every layout lab needs:

- `folder`: the submission folder (--submission, $LAB_SUBMISSION, 'reference', 'stub');
- `work`: the session's work folder under build/labNN/<hash>/, emptied first;
- `gds`: the GDS to grade.  build_layout.py runs ONLY in the sandbox (cpelab.sandbox: its own temp
  folder, no network, uid 65534, wall-time and memory limits) through cpelab/layout_runner.py; the
  grader takes only the GDS it wrote.  A ready <top>.gds may be handed in instead;
- `gds_problem`: why the GDS cannot be judged at all (cpelab.grading.check_gds), else None;
- `results`: Magic DRC, KLayout DRC and LVS of the flow, run in parallel once per session, only
  those a selected grader test reads (`-k test_lvs` runs LVS only).
"""
from __future__ import annotations

import hashlib
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from . import sandbox
from .grading import Limits, check_gds, fresh_dir, missing_requirement, require
from .spice import BUILD, ROOT

RUNNER = Path(__file__).resolve().parent / "layout_runner.py"
# which grader test reads which check of the `results` fixture
CHECK_OF_TEST = {"test_drc_magic": "magic", "test_drc_klayout": "klayout", "test_lvs": "lvs"}


def fail(msg):
    pytest.fail(msg, pytrace=False)


def selected_tests(session) -> set:
    """Names of the grader tests this session runs (without parameters)."""
    return {getattr(it, "originalname", None) or it.name.split("[")[0] for it in session.items}


def selected_params(session, test: str) -> set:
    """The parameter ids of `test` this session runs (e.g. the rows of test_postlayout)."""
    out = set()
    for it in session.items:
        if (getattr(it, "originalname", None) or it.name.split("[")[0]) == test and "[" in it.name:
            out.add(it.name[it.name.index("[") + 1:-1])
    return out


def install(ns: dict, *, lab: str, flow, reference: Path, build_wall_s: float = 300, step_s: float = 900,
            wall_s: float = 1800, lvs_exact: bool = False, schematic_source: str = "sizing",
            prefetch=None, tools=("magic", "netgen", "klayout", "ngspice", "xschem")) -> None:
    """`flow`: the block's cpelab.signoff.Flow (TOP, run_drc_magic, run_drc_klayout, run_lvs,
    schematic_netlist).  `prefetch`: a callable run in the grader before the sandbox starts (e.g. a
    characterisation cache the student's build reads)."""
    top = flow.TOP
    gds_name = f"{top}.gds"
    build_wall_s = float(os.environ.get(f"LAB{lab}_BUILD_WALL_S", build_wall_s))
    aliases = {"reference": Path(reference), "stub": ROOT / f"labs/{lab}/stub"}

    def pytest_addoption(parser):
        parser.addoption("--submission", default=None,
                         help=f"folder holding build_layout.py (with build(out_gds)) or {gds_name}, "
                              "or 'reference' / 'stub'; default $LAB_SUBMISSION, else the stub")

    def pytest_configure(config):
        config.pluginmanager.register(Limits(step_s=step_s, wall_s=wall_s,
                                             why="a layout that keeps Magic, KLayout, netgen or ngspice busy "
                                                 "this long would stall the grading of the whole class"),
                                      f"lab{lab}_limits")

    def pytest_sessionstart(session):
        require(tools=tools, kit=True)

    @pytest.fixture(scope="session")
    def folder(request):
        raw = request.config.getoption("--submission") or os.environ.get("LAB_SUBMISSION") or "stub"
        path = aliases.get(raw, Path(raw)).resolve()
        if not path.is_dir():
            fail(f"submission folder {path} does not exist")
        return path

    @pytest.fixture(scope="session")
    def work(folder):
        """The session's work folder, emptied first: no report of an earlier run can be read back."""
        return fresh_dir(BUILD / f"lab{lab}" / hashlib.sha1(str(folder).encode()).hexdigest()[:10])

    @pytest.fixture(scope="session")
    def gds(folder, work):
        out = work / gds_name
        if (folder / "build_layout.py").is_file():
            why = missing_requirement(tools=("bwrap", "setpriv"))
            if why:
                fail(why)
            if prefetch is not None:
                prefetch()
            try:
                res = sandbox.run_python(RUNNER, [gds_name], submission=folder, tag=f"lab{lab}",
                                         timeout=build_wall_s, mem_mb=4096, nproc=512, fsize_mb=200)
            except sandbox.SandboxError as exc:
                fail(str(exc))
            why = sandbox.describe(res, "build_layout.build()")
            if why:
                fail(why)
            status = res.read_json("status.json")
            if not isinstance(status, dict):
                fail(f"build_layout.py ended (exit {res.returncode}) without finishing: "
                     f"{(res.output.strip().splitlines() or ['no output'])[-1][:300]}")
            if not status.get("ok"):
                fail(str(status.get("error"))[:500])
            made = res.file(f"out/{gds_name}")
            if made is None:
                fail("build(out_gds) wrote no file at out_gds")
            shutil.copyfile(made, out)
            res.cleanup()
        elif (folder / gds_name).is_file():
            src = folder / gds_name
            if src.is_symlink():
                fail(f"{src.name} is a symbolic link; hand in the file itself")
            if src.stat().st_size > 50 * 2**20:
                return src                  # refused by check_gds without copying it
            shutil.copyfile(src, out)
        else:
            fail(f"{folder}: neither build_layout.py nor {gds_name}")
        return out

    @pytest.fixture(scope="session")
    def gds_problem(gds):
        """Why the GDS cannot be judged at all (empty, unreadable, no top cell, too large), else None."""
        return check_gds(gds, top)

    @pytest.fixture(scope="session")
    def results(request, gds, gds_problem, work):
        """Both DRC decks and LVS, run in parallel once per session (only those a selected test reads)."""
        if gds_problem:
            err = flow.FlowError(f"not run: {gds_problem}")
            return {"magic": err, "klayout": err, "lvs": err, "work": work}
        names = selected_tests(request.session)
        want = {c for t, c in CHECK_OF_TEST.items() if t in names}
        sch = flow.schematic_netlist(schematic_source) if "lvs" in want else None

        def safe(fn, *a):
            try:
                return fn(*a)
            except flow.FlowError as exc:
                return exc
        jobs = {"magic": (flow.run_drc_magic, gds, work / "drc_magic"),
                "klayout": (flow.run_drc_klayout, gds, work / "drc_klayout"),
                "lvs": (flow.run_lvs, gds, sch, work / "lvs", 900, lvs_exact)}
        out = {k: flow.FlowError("not run: no selected test reads it") for k in jobs}
        with ThreadPoolExecutor(3) as ex:
            futs = {k: ex.submit(safe, *jobs[k]) for k in jobs if k in want}
            out.update({k: f.result() for k, f in futs.items()})
        return {**out, "work": work}

    ns.update(pytest_addoption=pytest_addoption, pytest_configure=pytest_configure,
              pytest_sessionstart=pytest_sessionstart, folder=folder, work=work, gds=gds,
              gds_problem=gds_problem, results=results)


# ---- the checks both layout graders (labs 03 and 05) word the same way ----

def value(r, what):
    """A check's result from the `results` fixture, or a failure naming why it could not run."""
    if isinstance(r, Exception):
        fail(f"{what} could not run: {r}")
    return r


def check_drc(results):
    """test_drc_magic / test_drc_klayout: fail with the error count and the rule summary."""
    def run(key, what, why_file, deck):
        n = value(results[key], what)
        if n:
            why = (results["work"] / why_file).read_text()
            fail(f"{what} ({deck}): {n} errors; by rule:\n{why[:1500]}")
    return run


def drc_magic(results):
    check_drc(results)("magic", "Magic DRC", "drc_magic/drc_why.txt", "drc(full)")


def drc_klayout(results):
    check_drc(results)("klayout", "KLayout DRC", "drc_klayout/klayout_drc_summary.txt",
                       "sky130A_mr.drc feol/beol/offgrid")


def lvs(results, pin_hint: str, show_dummies: bool = False):
    """test_lvs: fail with why (uniqueness, properties, pins, black box, device totals) and netgen's
    own account of what differs; show_dummies names the supply-tied devices that were set aside."""
    from .grading import netgen_details
    r = value(results["lvs"], "LVS")
    if r["pass"]:
        return
    why = []
    if not r["match_unique"]:
        why.append("circuits do not match uniquely")
    if r["property_errors"]:
        why.append("property errors (a device size differs from the sizing)")
    if r["pin_mismatch"]:
        why.append(f"pin matching failed ({pin_hint})")
    if r["blackbox"]:
        why.append("a cell of yours was treated as a black box")
    why += r.get("devices", [])       # totals of W x m per model and L that differ (exact=False)
    try:
        details = netgen_details(Path(r["report"]).read_text(errors="replace"))
    except OSError:
        details = []
    fail(f"LVS failed: {'; '.join(why)}."
         + (" What differs: " + "; ".join(details) + "." if details else "") + (f" Dummies set aside (every terminal on AVDD or AVSS): {r.get('dummies')}." if show_dummies else "")
         + f" Report: {r['report']}")


def pins_at_edge(gds, top: str, pins):
    from .signoff.pins import pins_at_edge as found_at_edge
    found = found_at_edge(gds, top)
    missing = [p for p in pins if p not in found]
    if missing:
        fail(f"pins {missing}: each pin needs a pin-purpose shape (met1 68/16, met2 69/16, ...) on drawn "
             f"metal with its label (68/5, 69/5, ...) on it, touching the cell boundary (prBoundary 235/4)")
