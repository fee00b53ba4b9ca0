import hashlib
import os
from pathlib import Path

import pytest

from cpelab.netlist import NetlistError, netlist_schematic
from cpelab.spice import BUILD, ROOT

ALIASES = {"reference": ROOT / "blocks/amplifier", "stub": ROOT / "labs/04/stub"}


def pytest_addoption(parser):
    parser.addoption("--submission", default=None,
                     help="folder holding chopper_ia.sch (+ .sym), or 'reference' / 'stub'; "
                          "default $LAB_SUBMISSION, else the stub")


def submission(config) -> Path:
    raw = config.getoption("--submission") or os.environ.get("LAB_SUBMISSION") or "stub"
    return ALIASES.get(raw, Path(raw)).resolve()


@pytest.fixture(scope="session")
def folder(request):
    path = submission(request.config)
    if not path.is_dir():
        pytest.fail(f"submission folder {path} does not exist", pytrace=False)
    if not (path / "chopper_ia.sch").is_file():
        pytest.fail(f"{path}: no chopper_ia.sch (the schematic to grade)", pytrace=False)
    return path


@pytest.fixture(scope="session")
def work(folder):
    """A fresh folder per grading run (never a previous run's results)."""
    import shutil
    tag = hashlib.sha1(str(folder).encode()).hexdigest()[:10]
    w = BUILD / "lab04" / f"{tag}_{os.getpid()}"
    shutil.rmtree(w, ignore_errors=True)
    w.mkdir(parents=True)
    return w


@pytest.fixture(scope="session")
def netlist(folder, work):
    try:
        return netlist_schematic(folder / "chopper_ia.sch", work / "netlist", name="chopper_ia.spice")
    except NetlistError as exc:
        pytest.fail(f"netlisting your schematic failed: {exc}", pytrace=False)
