"""The call runner of the Python labs (01, 07): executed INSIDE the sandbox (cpelab.sandbox.run_calls
binds this one file read-only), never in the grader's process; it imports nothing of the course.

Reads inputs.json ({"module": "ladder", "calls": [{"id", "fn", "args", "array_arg"}]}) from the
work folder, imports the student's module from sub/ (answers.json: {"import_error": str|None}),
then makes the calls in one forked process per core, each writing answers_<k>.json ({id: {...}})
after every call, so that a call that never returns is named by the grader.  Values are encoded as plain JSON:
complex -> {"re", "im"}, arrays/lists -> lists, dicts -> dicts; anything else -> {"type": name}.
"""
import importlib.util
import json
import math
import os
import sys
import traceback
from pathlib import Path

WORK = Path.cwd()


def enc(x, depth=0):
    if depth > 6:
        return {"type": "too deep"}
    if isinstance(x, bool):
        return {"type": "bool"}
    if isinstance(x, (int, float)):
        v = float(x)
        return v if math.isfinite(v) else {"nonfinite": repr(v)}
    if isinstance(x, complex):
        return {"re": enc(x.real), "im": enc(x.imag)}
    if isinstance(x, dict):
        return {"dict": {str(k): enc(v, depth + 1) for k, v in list(x.items())[:50]}}
    try:
        import numpy as np
        if isinstance(x, np.generic):
            return enc(x.item(), depth)
        if isinstance(x, np.ndarray):
            if x.size > 100000:
                return {"type": "array too large"}
            return {"list": [enc(v, depth + 1) for v in x.tolist()], "shape": list(x.shape)}
    except ImportError:
        pass
    if isinstance(x, (list, tuple)):
        return {"list": [enc(v, depth + 1) for v in list(x)[:100000]], "shape": [len(x)]}
    return {"type": type(x).__name__}


def save(out, name="answers.json"):
    tmp = WORK / (name + ".tmp")
    tmp.write_text(json.dumps(out))
    tmp.replace(WORK / name)


def answer_calls(mod, calls, name):
    import numpy as np
    out = {}
    for c in calls:
        fn = getattr(mod, c["fn"], None)
        if not callable(fn):
            out[c["id"]] = {"missing": True}
            save(out, name)
            continue
        args = list(c["args"])
        if c.get("array_arg") is not None:
            args[c["array_arg"]] = np.asarray(args[c["array_arg"]], float)
        if c.get("tuple_arg") is not None:
            args[c["tuple_arg"]] = tuple(args[c["tuple_arg"]])
        try:
            val = fn(*args)
            out[c["id"]] = {"value": enc(val)}
        except NotImplementedError:
            out[c["id"]] = {"raised": "NotImplementedError", "valueerror": False, "msg": ""}
        except Exception as exc:  # noqa: BLE001
            out[c["id"]] = {"raised": type(exc).__name__, "valueerror": isinstance(exc, ValueError),
                            "msg": str(exc)[:300]}
        save(out, name)


def main():
    req = json.loads((WORK / "inputs.json").read_text())
    out = {"import_error": None, "answers": {}}
    path = WORK / "sub" / f"{req['module']}.py"
    if not path.is_file():
        out["import_error"] = f"the submission has no {req['module']}.py"
        save(out)
        return
    spec = importlib.util.spec_from_file_location(req["module"], path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[req["module"]] = mod
    try:
        spec.loader.exec_module(mod)
    except BaseException as exc:  # noqa: B902 - the student's code may raise anything at import
        tb = [t for t in traceback.extract_tb(exc.__traceback__) if t.filename == str(path)]
        line = f" (line {tb[-1].lineno} of {path.name})" if tb else ""
        out["import_error"] = f"importing it raised {type(exc).__name__}: {str(exc)[:300]}{line}"
        save(out)
        return
    save(out)
    # the calls are shared among one process per core (forked after the import); each writes its
    # answers_<k>.json after every call, and the grader merges them (so a call that never returns
    # is still named, even when the whole sandbox is killed)
    calls = req["calls"]
    k = max(1, min(len(os.sched_getaffinity(0)), 4, len(calls) // 4 or 1))
    pids = []
    for w in range(k):
        pid = os.fork()
        if pid == 0:
            try:
                answer_calls(mod, calls[w::k], f"answers_{w}.json")
            finally:
                os._exit(0)
        pids.append(pid)
    for pid in pids:
        os.waitpid(pid, 0)


if __name__ == "__main__":
    main()
