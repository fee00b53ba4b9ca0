"""Lab 03 runner: executed INSIDE the sandbox (cpelab.sandbox), never in the grader's process.

Imports the student's build_layout.py from sub/ and calls build(out_gds) with out_gds =
out/cpe_element.gds in the sandbox's work folder; writes status.json
({"ok": bool, "error": str|None}).  The grader reads only status.json and the GDS.
"""
import importlib.util
import json
import sys
import traceback
from pathlib import Path

WORK = Path.cwd()


def main():
    status = {"ok": False, "error": None}
    path = WORK / "sub" / "build_layout.py"
    out = WORK / "out" / "cpe_element.gds"
    out.parent.mkdir(exist_ok=True)
    try:
        spec = importlib.util.spec_from_file_location("build_layout", path)
        mod = importlib.util.module_from_spec(spec)
        sys.modules["build_layout"] = mod
        spec.loader.exec_module(mod)
        if not callable(getattr(mod, "build", None)):
            status["error"] = "build_layout.py has no build(out_gds) function"
        else:
            mod.build(out)
            status["ok"] = True
    except BaseException as exc:  # noqa: B902 - the student's code may raise anything
        tb = [t for t in traceback.extract_tb(exc.__traceback__) if t.filename == str(path)]
        line = f" (line {tb[-1].lineno} of build_layout.py)" if tb else ""
        status["error"] = f"build_layout raised {type(exc).__name__}: {str(exc)[:300]}{line}"
    (WORK / "status.json").write_text(json.dumps(status))


if __name__ == "__main__":
    main()
