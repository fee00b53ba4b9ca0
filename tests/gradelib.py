"""Run a lab's pytest grader on a submission folder, as course staff would."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def grade(lab: str, submission, *extra, timeout: float = 900, env: dict | None = None) -> subprocess.CompletedProcess:
    """pytest labs/<lab> with LAB_SUBMISSION=submission; the output is in .stdout (stderr merged).
    `env` adds or overrides environment variables (a seed, a lowered limit, a missing tool)."""
    full = dict(os.environ, LAB_SUBMISSION=str(submission), **(env or {}))
    return subprocess.run([sys.executable, "-m", "pytest", f"labs/{lab}", "-q", "-rf", "--no-header",
                           "-p", "no:cacheprovider", *extra], cwd=ROOT, env=full, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout)


def alive(tag: str) -> bool:
    """Whether any process on the machine has `tag` in its command line (a sandbox must leave none)."""
    for p in Path("/proc").iterdir():
        if p.name.isdigit():
            try:
                if tag in (p / "cmdline").read_bytes().replace(b"\0", b" ").decode():
                    return True
            except OSError:
                pass
    return False
