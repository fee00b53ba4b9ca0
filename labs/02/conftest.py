import hashlib
import os
from pathlib import Path

import pytest

from cpelab.netlist import NetlistError, netlist_schematic
from cpelab.spice import BUILD, ROOT

ALIASES = {"reference": ROOT / "blocks/element", "stub": ROOT / "labs/02/stub"}


def pytest_addoption(parser):
    parser.addoption("--submission", default=None,
                     help="folder holding cpe_element.sch (+ .sym), or 'reference' / 'stub'; "
                          "default $LAB_SUBMISSION, else the stub")


def submission(config) -> Path:
    raw = config.getoption("--submission") or os.environ.get("LAB_SUBMISSION") or "stub"
    return ALIASES.get(raw, Path(raw)).resolve()


@pytest.fixture(scope="session")
def folder(request):
    path = submission(request.config)
    if not path.is_dir():
        pytest.fail(f"submission folder {path} does not exist", pytrace=False)
    if not (path / "cpe_element.sch").is_file():
        pytest.fail(f"{path}: no cpe_element.sch (the schematic to grade)", pytrace=False)
    return path


@pytest.fixture(scope="session")
def work(folder):
    tag = hashlib.sha1(str(folder).encode()).hexdigest()[:10]
    return BUILD / "lab02" / tag


@pytest.fixture(scope="session")
def netlist(folder, work):
    try:
        return netlist_schematic(folder / "cpe_element.sch", work / "netlist", name="cpe_element.spice")
    except NetlistError as exc:
        pytest.fail(f"netlisting your schematic failed: {exc}", pytrace=False)
