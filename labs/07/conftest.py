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
    calls, seen = [], set()
    for item in request.session.items:
        for c in getattr(item.module, "calls_for", lambda it: [])(item):
            if c["id"] not in seen:
                seen.add(c["id"])
                calls.append(c)
    try:
        res = sandbox.run_python(HERE / "runner.py", submission=folder, tag="lab07",
                                 inputs={"module": "lpf", "calls": calls},
                                 timeout=SANDBOX_WALL_S, mem_mb=2048)
    except sandbox.SandboxError as exc:
        pytest.fail(str(exc), pytrace=False)
    out = res.read_json("answers.json") or {}
    why = sandbox.describe(res, "your lpf.py")
    got = {}
    for k in range(8):
        part = res.read_json(f"answers_{k}.json")
        if isinstance(part, dict):
            got.update(part)
    if why:
        pending = next((c for c in calls if c["id"] not in got), None)
        if pending:
            why += f"; the call that did not return: {pending['fn']}"
    elif res.returncode != 0 and not out:
        tail = res.output.strip().splitlines()[-1:] or ["no output"]
        why = f"your lpf.py ended with exit code {res.returncode} before answering ({tail[0][:300]})"
    res.cleanup()
    return {"import_error": out.get("import_error"), "answers": got, "stopped": why}
