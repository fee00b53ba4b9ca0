"""Run untrusted student code in a separate, locked-down process.

The grader never imports student code.  `run_python(script, ...)` starts a fresh Python interpreter
inside bubblewrap (`bwrap`, Debian package `bubblewrap`) and returns only what that process leaves
in its own work folder (JSON, a GDS, a netlist) plus its exit status and the tail of its output.

What the sandbox gives the student process
- its own work folder (a fresh temp folder under build/sandbox/), the only writable place besides
  a private /tmp; the submission is copied into `sub/` there;
- a read-only view of the system (/usr, /etc, the kit under $PDK_ROOT), of the Python installation
  and its packages, and of the course repository's sources (/sbx/course; the repo's build/ is an
  empty tmpfs except build/char, the characterisation cache, read-only).  Nothing else of the host:
  no other submission, no home folder, no grader work folder;
- no network (own network namespace: only a loopback that is down), own PID/IPC/UTS namespaces;
- uid/gid 65534 (nobody), no capabilities (bwrap runs as root to set up the mounts, then the
  command is started through `setpriv` with every capability dropped);
- limits: wall time (the whole process group is killed, `--die-with-parent` takes the sandbox down
  with it), address space (RLIMIT_AS), CPU seconds, file size, number of processes.

Why bwrap as root + setpriv and not an unprivileged bwrap: the interpreter lives under /root
(pyenv), which uid 65534 cannot traverse, so an unprivileged bwrap could not bind it; binding it
as root to /sbx/python and then dropping to 65534 keeps the process non-root without that.
Checked here with `bwrap --unshare-all --die-with-parent --ro-bind / / --dev /dev --proc /proc
--tmpfs /tmp id` (works as root; user namespaces also work).

A missing `bwrap` or `setpriv` raises SandboxError with one line naming it.
"""
from __future__ import annotations

import json
import os
import resource
import shutil
import signal
import subprocess
import sys
import sysconfig
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
NOBODY = 65534
INSIDE = Path("/sbx")             # inside the sandbox: /sbx/work (rw), /sbx/course, /sbx/python ...


class SandboxError(RuntimeError):
    """The sandbox cannot be set up (tool missing, not root, bad arguments)."""


@dataclass
class Result:
    returncode: int | None          # None when killed on timeout
    timed_out: bool
    elapsed: float
    workdir: Path                   # host path of the sandbox's work folder
    output: str = ""                # last 4000 characters of stdout+stderr
    limits: dict = field(default_factory=dict)

    def read_json(self, name: str):
        """A JSON file the sandboxed process wrote in its work folder, or None if absent/invalid.
        Refuses anything that is not a regular file inside the work folder (a symlink out of it)."""
        p = self._inside(name)
        if p is None:
            return None
        if p.stat().st_size > 20e6:
            return None
        try:
            return json.loads(p.read_text())
        except (OSError, ValueError, UnicodeDecodeError):
            return None

    def cleanup(self):
        """Remove the work folder and its log (call after reading what is needed)."""
        shutil.rmtree(self.workdir, ignore_errors=True)
        self.workdir.with_name(self.workdir.name + ".log").unlink(missing_ok=True)

    def file(self, name: str) -> Path | None:
        """A regular file the process wrote in its work folder (no symlink anywhere on the way)."""
        return self._inside(name)

    def _inside(self, name: str) -> Path | None:
        p = self.workdir / name
        for q in [p, *p.parents]:
            if q == self.workdir:
                break
            if q.is_symlink():
                return None
        if not p.is_file() or not p.resolve().is_relative_to(self.workdir.resolve()):
            return None
        return p


def tool(name: str) -> str:
    exe = shutil.which(os.environ.get(f"CPELAB_{name.upper()}", name))
    if not exe:
        pkg = {"bwrap": "bubblewrap", "setpriv": "util-linux"}.get(name, name)
        raise SandboxError(f"{name} is not on PATH: install the Debian package '{pkg}' "
                           f"(make sandbox-setup) to run student code")
    return exe


def _python_binds() -> tuple[list[str], str, list[str]]:
    """bwrap arguments that expose this interpreter and its packages; the exe path inside; PYTHONPATH."""
    base = Path(sys.base_prefix).resolve()
    exe = Path(sys.executable).resolve()        # the venv's python links to the base interpreter
    try:
        rel = exe.relative_to(base)
    except ValueError:
        rel = Path("bin") / exe.name
    args = ["--ro-bind", str(base), str(INSIDE / "python")]
    paths = []
    seen = set()
    for key in ("purelib", "platlib"):
        p = Path(sysconfig.get_paths()[key]).resolve()
        if p in seen or not p.is_dir() or str(p).startswith(str(base)):
            continue
        seen.add(p)
        dst = INSIDE / f"site{len(seen)}"
        args += ["--ro-bind", str(p), str(dst)]
        paths.append(str(dst))
    return args, str(INSIDE / "python" / rel), paths


def _limits(mem_bytes: int, cpu_s: int, fsize: int, nproc: int):
    def apply():
        os.setsid()               # own process group: killed as a whole on timeout
        resource.setrlimit(resource.RLIMIT_AS, (mem_bytes, mem_bytes))
        resource.setrlimit(resource.RLIMIT_CPU, (cpu_s, cpu_s))
        resource.setrlimit(resource.RLIMIT_FSIZE, (fsize, fsize))
        resource.setrlimit(resource.RLIMIT_CORE, (0, 0))
        # counted per uid 65534 once setpriv has switched to it
        resource.setrlimit(resource.RLIMIT_NPROC, (nproc, nproc))
    return apply


def new_workdir(tag: str) -> Path:
    """A fresh, empty work folder owned by uid 65534 under build/sandbox/."""
    (BUILD / "sandbox").mkdir(parents=True, exist_ok=True)
    wd = Path(tempfile.mkdtemp(prefix=f"{tag}_", dir=BUILD / "sandbox"))
    return wd


def _chown_tree(path: Path):
    for p in [path, *path.rglob("*")]:
        if not p.is_symlink():
            os.chown(p, NOBODY, NOBODY)


def run_python(script: Path, args: list[str] = (), *, submission: Path, tag: str = "run",
               timeout: float = 60, mem_mb: int = 2048, cpu_s: int | None = None,
               fsize_mb: int = 200, nproc: int = 256, inputs: dict | None = None,
               env: dict | None = None) -> Result:
    """Run `script` (a trusted runner file, bound read-only at /sbx/runner.py) with the sandboxed
    interpreter, cwd = the work folder (/sbx/work) holding `sub/` (a copy of `submission`) and
    `inputs.json` (if `inputs`).  The runner imports the student's code from sub/ and writes its
    answers into the work folder; the caller reads them with Result.read_json / Result.file."""
    if os.geteuid() != 0:
        raise SandboxError("the sandbox must be started as root (it drops to uid 65534 itself)")
    bwrap, setpriv = tool("bwrap"), tool("setpriv")
    script = Path(script).resolve()
    submission = Path(submission).resolve()
    if not submission.is_dir():
        raise SandboxError(f"submission folder {submission} does not exist")
    wd = new_workdir(tag)
    shutil.copytree(submission, wd / "sub", symlinks=True,
                    ignore=shutil.ignore_patterns("__pycache__", "*.pyc", "*.gds", "*.raw"))
    if inputs is not None:
        (wd / "inputs.json").write_text(json.dumps(inputs))
    _chown_tree(wd)
    pybinds, pyexe, pypath = _python_binds()
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    cmd = [bwrap, "--unshare-net", "--unshare-pid", "--unshare-ipc", "--unshare-uts", "--unshare-cgroup-try",
           "--die-with-parent", "--new-session",
           "--ro-bind", "/usr", "/usr", "--ro-bind", "/etc", "/etc",
           "--dev", "/dev", "--proc", "/proc", "--tmpfs", "/tmp", "--dir", "/sbx"]
    for d in ("bin", "sbin", "lib", "lib64", "lib32"):
        p = Path("/") / d
        if p.is_symlink():
            cmd += ["--symlink", os.readlink(p), f"/{d}"]
        elif p.is_dir():
            cmd += ["--ro-bind", f"/{d}", f"/{d}"]
    if pdk.is_dir():
        # parents bwrap creates for a mount point get root's umask (0700 here): uid 65534 could
        # not enter them, so create them 0755 first
        for parent in reversed(pdk.parents[:-1]):
            cmd += ["--perms", "0755", "--dir", str(parent)]
        cmd += ["--ro-bind", str(pdk), str(pdk)]
    cmd += pybinds
    course = INSIDE / "course"
    cmd += ["--ro-bind", str(ROOT), str(course), "--tmpfs", str(course / "build")]
    if (BUILD / "char").is_dir():
        cmd += ["--ro-bind", str(BUILD / "char"), str(course / "build/char")]
    cmd += ["--ro-bind", str(script), str(INSIDE / "runner.py"),
            "--bind", str(wd), str(INSIDE / "work"), "--chdir", str(INSIDE / "work"),
            "--clearenv",
            "--setenv", "HOME", str(INSIDE / "work"), "--setenv", "TMPDIR", "/tmp",
            "--setenv", "PATH", "/usr/local/bin:/usr/bin:/bin",
            "--setenv", "PYTHONPATH", ":".join([str(INSIDE / "work/sub"), str(course)] + pypath),
            "--setenv", "PYTHONDONTWRITEBYTECODE", "1", "--setenv", "PYTHONHASHSEED", "0",
            "--setenv", "PDK_ROOT", str(pdk), "--setenv", "OMP_NUM_THREADS", "1",
            "--setenv", "OPENBLAS_NUM_THREADS", "1", "--setenv", "MPLBACKEND", "Agg",
            "--setenv", "LANG", "C.UTF-8"]
    for k, v in (env or {}).items():
        cmd += ["--setenv", k, str(v)]
    cmd += ["--", setpriv, "--reuid", str(NOBODY), "--regid", str(NOBODY), "--clear-groups",
            "--inh-caps=-all", "--bounding-set=-all", "--no-new-privs",
            pyexe, "-B", str(INSIDE / "runner.py"), *map(str, args)]
    limits = {"wall_s": timeout, "mem_mb": mem_mb, "cpu_s": cpu_s or int(timeout) + 5, "fsize_mb": fsize_mb,
              "nproc": nproc}
    t0 = time.time()
    log = wd.parent / (wd.name + ".log")
    with open(log, "w+b") as out:
        proc = subprocess.Popen(cmd, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT,
                                preexec_fn=_limits(mem_mb << 20, limits["cpu_s"], fsize_mb << 20, nproc))
        timed_out = False
        try:
            rc = proc.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            timed_out, rc = True, None
            try:
                os.killpg(proc.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            proc.wait(timeout=30)
        out.seek(0, 2)
        size = out.tell()
        out.seek(max(0, size - 4000))
        text = out.read().decode("utf-8", "replace")
    return Result(rc, timed_out, time.time() - t0, wd, text, limits)


def describe(res: Result, step: str) -> str | None:
    """One line saying why a sandboxed step did not finish normally, or None if it did."""
    if res.timed_out:
        return (f"{step} did not finish within its {res.limits['wall_s']:.0f} s wall-time limit and was "
                f"killed (an endless loop or a wait?); the grader cannot judge code that does not return")
    if res.returncode is not None and res.returncode < 0:
        sig = signal.Signals(-res.returncode).name
        why = {"SIGXCPU": f"CPU-time limit {res.limits['cpu_s']} s", "SIGKILL": "killed",
               "SIGXFSZ": f"file-size limit {res.limits['fsize_mb']} MB"}.get(sig, sig)
        return f"{step} was stopped by {sig} ({why})"
    return None


CALL_RUNNER = Path(__file__).with_name("sandbox_calls.py")


def run_calls(items, folder: Path, *, module: str, tag: str, timeout: float, mem_mb: int = 2048,
              show_args: bool = False) -> dict:
    """Run a Python lab's submission once in the sandbox on every call the selected tests need.

    `items` are the pytest items; each test module may define `calls_for(item)` -> list of
    {"id", "fn", "args", "array_arg"}.  Returns {"import_error", "answers", "stopped"}: `stopped` says
    why the sandbox ended early (time, memory, exit code), naming the call that did not return.
    Raises SandboxError when the sandbox itself cannot start."""
    calls, seen = [], set()
    for item in items:
        for c in getattr(item.module, "calls_for", lambda it: [])(item):
            if c["id"] not in seen:
                seen.add(c["id"])
                calls.append(c)
    res = run_python(CALL_RUNNER, submission=folder, tag=tag, inputs={"module": module, "calls": calls},
                     timeout=timeout, mem_mb=mem_mb)
    out = res.read_json("answers.json") or {}
    why = describe(res, f"your {module}.py")
    got = {}
    for k in range(8):
        part = res.read_json(f"answers_{k}.json")
        if isinstance(part, dict):
            got.update(part)
    if why:
        pending = next((c for c in calls if c["id"] not in got), None)
        if pending:
            why += f"; the call that did not return: {pending['fn']}" + (
                f"{tuple(pending['args'])}" if show_args else "")
    elif res.returncode != 0 and not out:
        tail = res.output.strip().splitlines()[-1:] or ["no output"]
        why = f"your {module}.py ended with exit code {res.returncode} before answering ({tail[0][:300]})"
    res.cleanup()
    return {"import_error": out.get("import_error"), "answers": got, "stopped": why}
