import pytest

from cpelab.grading import SubmissionError, load_module, submission_dir


def pytest_addoption(parser):
    parser.addoption("--submission", default=None,
                     help="folder holding lpf.py (or 'reference' / 'stub'); default $LAB_SUBMISSION, else the stub")


@pytest.fixture(scope="session")
def student(request):
    try:
        return load_module(submission_dir("07", request.config.getoption("--submission")), "lpf")
    except SubmissionError as exc:
        pytest.fail(str(exc), pytrace=False)
