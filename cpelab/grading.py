"""Helpers shared by the lab graders: find and import a submission with clear errors."""
from __future__ import annotations

import importlib.util
import os
import sys
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class SubmissionError(RuntimeError):
    """The submission cannot be graded: missing file, import failure, wrong interface."""


def submission_dir(lab: str, option: str | None = None) -> Path:
    """Folder to grade: --submission, else $LAB_SUBMISSION, else the lab's stub."""
    raw = option or os.environ.get("LAB_SUBMISSION") or str(ROOT / "labs" / lab / "stub")
    aliases = {"reference": ROOT / "reference" / f"lab{lab}", "stub": ROOT / "labs" / lab / "stub"}
    path = aliases.get(raw, Path(raw)).resolve()
    if not path.is_dir():
        raise SubmissionError(f"submission folder {path} does not exist")
    return path


def load_module(folder: Path, name: str):
    path = Path(folder) / f"{name}.py"
    if not path.is_file():
        raise SubmissionError(f"{path}: the submission has no {name}.py")
    spec = importlib.util.spec_from_file_location(f"submission_{name}_{abs(hash(str(path)))}", path)
    mod = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(path.parent))
    try:
        spec.loader.exec_module(mod)
    except Exception as exc:  # the student's code may raise anything at import
        tb = traceback.extract_tb(exc.__traceback__)[-1]
        raise SubmissionError(f"{path}: importing it raised {type(exc).__name__}: {exc} "
                              f"(line {tb.lineno} of {Path(tb.filename).name})") from None
    finally:
        sys.path.remove(str(path.parent))
    return mod


def call(mod, fname: str, *args, **kwargs):
    """Call a submission function; turn its exceptions into one clear message."""
    fn = getattr(mod, fname, None)
    if not callable(fn):
        raise SubmissionError(f"{mod.__file__}: no function {fname}()")
    try:
        return fn(*args, **kwargs)
    except NotImplementedError:
        raise SubmissionError(f"{Path(mod.__file__).name}: {fname}() is not implemented yet") from None
    except Exception as exc:
        raise SubmissionError(f"{Path(mod.__file__).name}: {fname}{args} raised "
                              f"{type(exc).__name__}: {exc}") from None
