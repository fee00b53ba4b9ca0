"""Lab 01 grader set-up: the student's module runs only inside the sandbox (cpelab.sandbox), once
per grading session, on the calls the selected tests need; the grader reads its answers.json."""
from pathlib import Path

import pytest

import lab01_cases
from cpelab import sandbox
from cpelab.grading import Limits, SubmissionError, require, submission_dir

HERE = Path(__file__).resolve().parent
SEED = lab01_cases.SEED
import os
# the reference answers every call in ~10 s on 2 cores; staff (and the proof tests) may lower it
SANDBOX_WALL_S = float(os.environ.get("LAB01_SANDBOX_WALL_S", 60))


def pytest_addoption(parser):
    parser.addoption("--submission", default=None,
                     help="folder holding ladder.py (or 'reference' / 'stub'); default $LAB_SUBMISSION, else the stub")


def pytest_configure(config):
    config.pluginmanager.register(Limits(step_s=SANDBOX_WALL_S + 30, wall_s=300,
                                         why="a grader that hangs stalls the grading of the whole class"),
                                  "lab01_limits")


def pytest_sessionstart(session):
    require(tools=("bwrap", "setpriv"))


def pytest_report_header(config):
    return f"lab 01 hidden cases: seed {SEED} (reproduce with LAB01_SEED={SEED})"


@pytest.fixture(scope="session")
def folder(request):
    try:
        return submission_dir("01", request.config.getoption("--submission"))
    except SubmissionError as exc:
        pytest.fail(str(exc), pytrace=False)


@pytest.fixture(scope="session")
def answers(request, folder):
    """Run the submission once in the sandbox on every call the selected tests need."""
    try:
        res = sandbox.run_calls(request.session.items, folder, module="ladder", tag="lab01",
                                timeout=SANDBOX_WALL_S, show_args=True)
    except sandbox.SandboxError as exc:
        pytest.fail(str(exc), pytrace=False)
    return {**res, "seed": SEED}
