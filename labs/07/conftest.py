"""Lab 07 grader set-up: the student's lpf.py runs only inside the sandbox (cpelab.sandbox), once per
grading session, on the calls the selected tests need; the grader reads its answers and simulates
the student's component values in the course's transistor-level filter itself."""
import os
from pathlib import Path

import pytest

from cpelab import sandbox
from cpelab.grading import Limits, SubmissionError, require, submission_dir

HERE = Path(__file__).resolve().parent
# the reference answers every call in about a second; staff (and the proof tests) may lower it
SANDBOX_WALL_S = float(os.environ.get("LAB07_SANDBOX_WALL_S", 60))


def pytest_addoption(parser):
    parser.addoption("--submission", default=None,
                     help="folder holding lpf.py (or 'reference' / 'stub'); default $LAB_SUBMISSION, else the stub")


def pytest_configure(config):
    config.pluginmanager.register(Limits(step_s=SANDBOX_WALL_S + 120, wall_s=600,
                                         why="a grader that hangs stalls the grading of the whole class"),
                                  "lab07_limits")


def pytest_sessionstart(session):
    require(tools=("bwrap", "setpriv"), kit=True)


@pytest.fixture(scope="session")
def folder(request):
    try:
        return submission_dir("07", request.config.getoption("--submission"))
    except SubmissionError as exc:
        pytest.fail(str(exc), pytrace=False)


@pytest.fixture(scope="session")
def answers(request, folder):
    """Run the submission once in the sandbox on every call the selected tests need."""
    try:
        res = sandbox.run_calls(request.session.items, folder, module="lpf", tag="lab07",
                                timeout=SANDBOX_WALL_S, show_args=False)
    except sandbox.SandboxError as exc:
        pytest.fail(str(exc), pytrace=False)
    return {**res}
