"""The grader set-up shared by the schematic labs (02: the element, 04: the amplifier).

A lab's conftest.py calls `install(globals(), lab=..., cell=..., reference=...)`; that defines the
pytest hooks and session fixtures every schematic lab needs: the submission folder (or 'reference' /
'stub'), limits per step and per lab, the tools the lab needs, an emptied work folder, the refusal of
any schematic that carries Tcl before xschem runs, netlisting, and the strict netlist filter (only
device instances, .subckt/.ends and comments).
"""
from __future__ import annotations

import hashlib
import os
from pathlib import Path

import pytest

from .grading import Limits, fresh_dir, require
from .netlist import NetlistError, netlist_schematic
from .netlist_filter import Refused, check_schematic_folder, filter_netlist
from .spice import BUILD, ROOT


def install(ns: dict, *, lab: str, cell: str, reference: Path, step_s: float, wall_s: float) -> None:
    aliases = {"reference": Path(reference), "stub": ROOT / f"labs/{lab}/stub"}

    def pytest_addoption(parser):
        parser.addoption("--submission", default=None,
                         help=f"folder holding {cell}.sch (+ .sym), or 'reference' / 'stub'; "
                              "default $LAB_SUBMISSION, else the stub")

    def pytest_configure(config):
        config.pluginmanager.register(Limits(step_s=step_s, wall_s=wall_s,
                                             why="xschem or ngspice running this long means a schematic or "
                                                 "netlist that does not converge or never ends, and it would "
                                                 "stall the grading of the whole class"), f"lab{lab}_limits")

    def pytest_sessionstart(session):
        require(tools=("xschem", "ngspice"), kit=True)

    def submission(config) -> Path:
        raw = config.getoption("--submission") or os.environ.get("LAB_SUBMISSION") or "stub"
        return aliases.get(raw, Path(raw)).resolve()

    @pytest.fixture(scope="session")
    def folder(request):
        path = submission(request.config)
        if not path.is_dir():
            pytest.fail(f"submission folder {path} does not exist", pytrace=False)
        if not (path / f"{cell}.sch").is_file():
            pytest.fail(f"{path}: no {cell}.sch (the schematic to grade)", pytrace=False)
        return path

    @pytest.fixture(scope="session")
    def work(folder):
        """The session's work folder, emptied first: nothing of an earlier run can be read back."""
        tag = hashlib.sha1(str(folder).encode()).hexdigest()[:10]
        return fresh_dir(BUILD / f"lab{lab}" / tag)

    @pytest.fixture(scope="session")
    def netlist(folder, work):
        try:
            check_schematic_folder(folder)            # before xschem runs: it would evaluate the Tcl
        except Refused as exc:
            pytest.fail(f"your schematic was refused, nothing of it was run: {exc}", pytrace=False)
        try:
            return netlist_schematic(folder / f"{cell}.sch", work / "netlist", name=f"{cell}.spice")
        except NetlistError as exc:
            pytest.fail(f"netlisting your schematic failed: {exc}", pytrace=False)

    @pytest.fixture(scope="session")
    def parsed(netlist):
        """The netlist after the filter: only device instances, .subckt/.ends and comments."""
        try:
            return filter_netlist(netlist.read_text(errors="replace"), "your netlist")
        except Refused as exc:
            pytest.fail(f"your netlist was refused, nothing of it was simulated: {exc}", pytrace=False)

    ns.update(pytest_addoption=pytest_addoption, pytest_configure=pytest_configure,
              pytest_sessionstart=pytest_sessionstart, submission=submission, folder=folder, work=work,
              netlist=netlist, parsed=parsed)
