"""The build runner of the layout labs: executed INSIDE the sandbox (cpelab.sandbox.run_python binds
this one file read-only), never in the grader's process; it imports nothing of the course itself.

    python layout_runner.py <gds name>        (cwd = the sandbox's work folder)

Imports the student's build_layout.py from sub/ and calls build(out_gds) with out_gds =
out/<gds name>; writes status.json ({"ok": bool, "error": str|None}).  The grader reads only
status.json and the GDS (cpelab.layout_lab).
"""
import importlib.util
import json
import sys
import traceback
from pathlib import Path

WORK = Path.cwd()


def main(gds_name: str):
    status = {"ok": False, "error": None}
    path = WORK / "sub" / "build_layout.py"
    out = WORK / "out" / Path(gds_name).name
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
    main(sys.argv[1])
