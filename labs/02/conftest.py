import hashlib
import os
from pathlib import Path

import pytest

from cpelab.grading import Limits, fresh_dir, require
from cpelab.netlist import NetlistError, netlist_schematic
from cpelab.netlist_filter import Refused, check_schematic_folder, filter_netlist
from cpelab.spice import BUILD, ROOT

ALIASES = {"reference": ROOT / "blocks/element", "stub": ROOT / "labs/02/stub"}


def pytest_addoption(parser):
    parser.addoption("--submission", default=None,
                     help="folder holding cpe_element.sch (+ .sym), or 'reference' / 'stub'; "
                          "default $LAB_SUBMISSION, else the stub")


def pytest_configure(config):
    config.pluginmanager.register(Limits(step_s=240, wall_s=600,
                                         why="xschem or ngspice running this long means a schematic or "
                                             "netlist that does not converge or never ends, and it would "
                                             "stall the grading of the whole class"), "lab02_limits")


def pytest_sessionstart(session):
    require(tools=("xschem", "ngspice"), kit=True)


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
    """The session's work folder, emptied first: nothing of an earlier run can be read back."""
    tag = hashlib.sha1(str(folder).encode()).hexdigest()[:10]
    return fresh_dir(BUILD / "lab02" / tag)


@pytest.fixture(scope="session")
def netlist(folder, work):
    try:
        check_schematic_folder(folder)            # before xschem runs: it would evaluate the Tcl
    except Refused as exc:
        pytest.fail(f"your schematic was refused, nothing of it was run: {exc}", pytrace=False)
    try:
        return netlist_schematic(folder / "cpe_element.sch", work / "netlist", name="cpe_element.spice")
    except NetlistError as exc:
        pytest.fail(f"netlisting your schematic failed: {exc}", pytrace=False)


@pytest.fixture(scope="session")
def parsed(netlist):
    """The netlist after the filter: only device instances, .subckt/.ends and comments."""
    try:
        return filter_netlist(netlist.read_text(errors="replace"), "your netlist")
    except Refused as exc:
        pytest.fail(f"your netlist was refused, nothing of it was simulated: {exc}", pytrace=False)
