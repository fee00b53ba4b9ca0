import hashlib
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from blocks.element.block import FLOW as flow
from cpelab.grading import SubmissionError, load_module
from cpelab.spice import BUILD, ROOT

ALIASES = {"reference": ROOT / "blocks/element/layout", "stub": ROOT / "labs/03/stub"}


def pytest_addoption(parser):
    parser.addoption("--submission", default=None,
                     help="folder holding build_layout.py (with build(out_gds)) or cpe_element.gds, "
                          "or 'reference' / 'stub'; default $LAB_SUBMISSION, else the stub")


def fail(msg):
    pytest.fail(msg, pytrace=False)


@pytest.fixture(scope="session")
def folder(request):
    raw = request.config.getoption("--submission") or os.environ.get("LAB_SUBMISSION") or "stub"
    path = ALIASES.get(raw, Path(raw)).resolve()
    if not path.is_dir():
        fail(f"submission folder {path} does not exist")
    return path


@pytest.fixture(scope="session")
def work(folder):
    return BUILD / "lab03" / hashlib.sha1(str(folder).encode()).hexdigest()[:10]


@pytest.fixture(scope="session")
def gds(folder, work):
    work.mkdir(parents=True, exist_ok=True)
    out = work / "cpe_element.gds"
    if out.exists():
        out.unlink()
    if (folder / "build_layout.py").is_file():
        try:
            mod = load_module(folder, "build_layout")
            if not hasattr(mod, "build"):
                fail(f"{folder}/build_layout.py has no build(out_gds) function")
            mod.build(out)
        except SubmissionError as exc:
            fail(str(exc))
        except Exception as exc:  # the student's generator may raise anything
            fail(f"build_layout.build() raised {type(exc).__name__}: {exc}")
    elif (folder / "cpe_element.gds").is_file():
        import shutil
        shutil.copy(folder / "cpe_element.gds", out)
    else:
        fail(f"{folder}: neither build_layout.py nor cpe_element.gds")
    if not out.is_file():
        fail(f"build(out_gds) wrote no file at {out}")
    return out


@pytest.fixture(scope="session")
def results(gds, work):
    """Both DRC decks and LVS, run in parallel once per session."""
    sch = flow.schematic_netlist("sizing")
    def safe(fn, *a):
        try:
            return fn(*a)
        except flow.FlowError as exc:
            return exc
    with ThreadPoolExecutor(3) as ex:
        m = ex.submit(safe, flow.run_drc_magic, gds, work / "drc_magic")
        k = ex.submit(safe, flow.run_drc_klayout, gds, work / "drc_klayout")
        # exact=False: the handout lets students split devices into fingers/segments freely; the
        # totals of W x m per model and L (and L of the resistors) must still equal the schematic's
        v = ex.submit(safe, flow.run_lvs, gds, sch, work / "lvs", 900, False)
        return {"magic": m.result(), "klayout": k.result(), "lvs": v.result(), "work": work}


@pytest.fixture(scope="session")
def post(gds, work):
    """Post-extraction figures: C-only PEX of the submission, the element benches at tt 27 C,
    hh -40 C and ll 85 C, every element row of the spec table judged (blocks.element.postlayout)."""
    from blocks.element import postlayout as pl
    try:
        ext = pl.extract(gds, "c", work / "pex_c")
        meas = pl.simulate({"sub": ext.path}, conds=pl.CONDS, sweeps=False, root=work / "bench")["sub"]
    except Exception as exc:      # an unextractable or unsimulatable layout fails these tests
        return exc
    area = (flow.bbox_area_mm2(gds), "bounding box of the submitted layout")
    return {"ext": ext, "meas": meas, "verdicts": {v["id"]: v for v in pl.judge(meas, area)}}
