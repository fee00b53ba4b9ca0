import hashlib
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from blocks.element.block import FLOW as flow
from cpelab import sandbox
from cpelab.grading import Limits, check_gds, check_logs, fresh_dir, missing_requirement, require
from cpelab.spice import BUILD, ROOT

HERE = Path(__file__).resolve().parent
BUILD_WALL_S = float(os.environ.get("LAB03_BUILD_WALL_S", 300))   # the reference builds in ~30 s

ALIASES = {"reference": ROOT / "blocks/element/layout", "stub": ROOT / "labs/03/stub"}


def pytest_addoption(parser):
    parser.addoption("--submission", default=None,
                     help="folder holding build_layout.py (with build(out_gds)) or cpe_element.gds, "
                          "or 'reference' / 'stub'; default $LAB_SUBMISSION, else the stub")


def fail(msg):
    pytest.fail(msg, pytrace=False)


def pytest_configure(config):
    config.pluginmanager.register(Limits(step_s=900, wall_s=1800,
                                         why="a layout that keeps Magic, KLayout or netgen busy this long "
                                             "would stall the grading of the whole class"), "lab03_limits")


def pytest_sessionstart(session):
    require(tools=("magic", "netgen", "klayout", "ngspice", "xschem"), kit=True)


@pytest.fixture(scope="session")
def folder(request):
    raw = request.config.getoption("--submission") or os.environ.get("LAB_SUBMISSION") or "stub"
    path = ALIASES.get(raw, Path(raw)).resolve()
    if not path.is_dir():
        fail(f"submission folder {path} does not exist")
    return path


@pytest.fixture(scope="session")
def work(folder):
    """The session's work folder, emptied first: no report of an earlier run can be read back."""
    return fresh_dir(BUILD / "lab03" / hashlib.sha1(str(folder).encode()).hexdigest()[:10])


@pytest.fixture(scope="session")
def gds(folder, work):
    """The GDS to grade, in the work folder.  build_layout.py runs only in the sandbox (its own temp
    folder, no network, uid 65534, wall-time and memory limits); the grader takes only the GDS it wrote."""
    import shutil
    out = work / "cpe_element.gds"
    if (folder / "build_layout.py").is_file():
        why = missing_requirement(tools=("bwrap", "setpriv"))
        if why:
            fail(why)
        from blocks.element import sizing
        sizing.prefetch()            # the sizing's kit benches, cached read-only for the sandbox
        try:
            res = sandbox.run_python(HERE / "runner.py", submission=folder, tag="lab03",
                                     timeout=BUILD_WALL_S, mem_mb=4096, nproc=512, fsize_mb=200)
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
        made = res.file("out/cpe_element.gds")
        if made is None:
            fail("build(out_gds) wrote no file at out_gds")
        shutil.copyfile(made, out)
        res.cleanup()
    elif (folder / "cpe_element.gds").is_file():
        src = folder / "cpe_element.gds"
        if src.is_symlink():
            fail(f"{src.name} is a symbolic link; hand in the file itself")
        if src.stat().st_size > 50 * 2**20:
            return src                  # refused by check_gds without copying it
        shutil.copyfile(src, out)
    else:
        fail(f"{folder}: neither build_layout.py nor cpe_element.gds")
    return out


@pytest.fixture(scope="session")
def gds_problem(gds):
    """Why the GDS cannot be judged at all (empty, unreadable, no top cell, too large), else None."""
    return check_gds(gds, flow.TOP)


# which grader test reads which check of the `results` fixture
CHECK_OF_TEST = {"test_drc_magic": "magic", "test_drc_klayout": "klayout", "test_lvs": "lvs"}


def _selected_checks(session) -> set:
    """The checks the selected tests read (all three in a full grading; `-k test_lvs` runs LVS only)."""
    names = {getattr(it, "originalname", None) or it.name for it in session.items}
    return {c for t, c in CHECK_OF_TEST.items() if t in names}


@pytest.fixture(scope="session")
def results(request, gds, gds_problem, work):
    """Both DRC decks and LVS, run in parallel once per session (only those a selected test reads)."""
    if gds_problem:
        err = flow.FlowError(f"not run: {gds_problem}")
        return {"magic": err, "klayout": err, "lvs": err, "work": work}
    want = _selected_checks(request.session)
    sch = flow.schematic_netlist("sizing") if "lvs" in want else None
    def safe(fn, *a):
        try:
            return fn(*a)
        except flow.FlowError as exc:
            return exc
    jobs = {"magic": (flow.run_drc_magic, gds, work / "drc_magic"),
            "klayout": (flow.run_drc_klayout, gds, work / "drc_klayout"),
            # exact=False: the handout lets students split devices into fingers/segments freely; the
            # totals of W x m per model and L (and L of the resistors) must still equal the schematic's
            "lvs": (flow.run_lvs, gds, sch, work / "lvs", 900, False)}
    out = {k: flow.FlowError("not run: no selected test reads it") for k in jobs}
    with ThreadPoolExecutor(3) as ex:
        futs = {k: ex.submit(safe, *jobs[k]) for k in jobs if k in want}
        out.update({k: f.result() for k, f in futs.items()})
    return {**out, "work": work}


@pytest.fixture(scope="session")
def post(gds, gds_problem, work):
    """Post-extraction figures: C-only PEX of the submission, the element benches at tt 27 C,
    hh -40 C and ll 85 C, every element row of the spec table judged (blocks.element.postlayout)."""
    from blocks.element import postlayout as pl
    if gds_problem:
        return flow.FlowError(f"not run: {gds_problem}")
    try:
        ext = pl.extract(gds, "c", work / "pex_c")
        bench = fresh_dir(work / "bench")
        meas = pl.simulate({"sub": ext.path}, conds=pl.CONDS, sweeps=False, root=bench)["sub"]
    except Exception as exc:      # an unextractable or unsimulatable layout fails these tests
        return exc
    err = check_logs(sorted({p.parent for p in bench.rglob("ngspice.log")}))
    if err:                       # an error in a log fails the run even when its tables exist
        return flow.FlowError(f"a post-extraction bench reported an error: {err}")
    area = (flow.bbox_area_mm2(gds), "bounding box of the submitted layout")
    return {"ext": ext, "meas": meas, "verdicts": {v["id"]: v for v in pl.judge(meas, area)}}
