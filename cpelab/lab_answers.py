"""The grader side of the Python labs (01, 07): reading a submission's answers.

`cpelab.sandbox.run_calls` returns {"import_error", "answers": {call id: record}, "stopped"}; each
record is what `cpelab/sandbox_calls.py` wrote inside the sandbox: {"value": encoded} or
{"raised", "valueerror", "msg"} or {"missing": True}.  This module turns a record into a value or a
one-line failure.  The messages are the lab's own (`Messages`): each lab names its file and its
functions the way its handout does, and its proof tests read those words.

Values arrive JSON-encoded (sandbox_calls.enc): floats, {"re", "im"}, {"list", "shape"}, {"dict"},
{"type": name}; `as_number`, `as_array`, `as_dict`, `describe` decode them and return None for
anything else, so a grader never trusts the type of what a submission returned.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import numpy as np


def _pytest_fail(msg: str):
    import pytest
    pytest.fail(msg, pytrace=False)


@dataclass(frozen=True)
class Messages:
    """One lab's failure messages.  Templates are formatted with: module (the submission's file
    name), what (the call as the test names it), fn (the function the call id names, `fn_of`)."""
    module: str
    missing: str = "{what}: {module} has no such function"
    not_implemented: str = "{what}: not implemented yet"
    no_answer: str = "{what}: your {module} gave no answer (did it exit early?)"
    raised: str = "{what} raised {raised}: {msg}"
    fn_of: Callable[[str], str] = lambda cid: cid.split(":")[0]

    def text(self, template: str, cid: str, what: str, **extra) -> str:
        return template.format(module=self.module, what=what, fn=self.fn_of(cid), **extra)


class Answers:
    """A submission's answers with its lab's messages; `fail` ends the test (pytest.fail, no trace)."""

    def __init__(self, res: dict, messages: Messages, fail: Callable[[str], None] = _pytest_fail):
        self.res, self.m, self.fail = res, messages, fail

    def __getitem__(self, key):
        return self.res[key]

    def get(self, key, default=None):
        return self.res.get(key, default)

    def answer(self, cid: str, what: str) -> dict:
        """The record of one call; fails with the reason if there is no usable one."""
        if self.res["import_error"]:
            self.fail(f"{self.m.module}: {self.res['import_error']}")
        a = self.res["answers"].get(cid)
        if a is None:
            self.fail(self.res.get("stopped") or self.m.text(self.m.no_answer, cid, what))
        if a.get("missing"):
            self.fail(self.m.text(self.m.missing, cid, what))
        if a.get("raised") == "NotImplementedError":
            self.fail(self.m.text(self.m.not_implemented, cid, what))
        return a

    def value(self, cid: str, what: str):
        """The encoded value of one call; fails if the call raised."""
        a = self.answer(cid, what)
        if "raised" in a:
            self.fail(self.m.text(self.m.raised, cid, what, raised=a["raised"], msg=a["msg"]))
        return a["value"]


def as_number(v):
    if isinstance(v, bool):
        return None
    if isinstance(v, float):
        return complex(v)
    if isinstance(v, dict) and isinstance(v.get("re"), float) and isinstance(v.get("im"), float):
        return complex(v["re"], v["im"])
    return None


def as_real(v):
    """A finite real number, or None (a complex with a non-zero imaginary part is not real)."""
    z = as_number(v)
    if z is None or z.imag != 0 or not np.isfinite(z.real):
        return None
    return z.real


def as_array(v):
    if isinstance(v, dict) and "list" in v:
        out = [as_number(x) for x in v["list"]]
        if all(x is not None for x in out):
            return np.array(out, complex)
    return None


def as_dict(v):
    return v["dict"] if isinstance(v, dict) and isinstance(v.get("dict"), dict) else None


def describe(v) -> str:
    if isinstance(v, dict):
        if "type" in v:
            return v["type"]
        if "dict" in v:
            return f"dict with keys {sorted(v['dict'])}"
        if "list" in v:
            return f"list of {len(v['list'])}"
    return type(v).__name__
