"""Importing the clock block runs no tool: the divider's gate netlist (yosys) is made only when a
bench or the sign-off flow needs it, and then a missing yosys is an error naming the cause."""
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CODE = textwrap.dedent("""
    import shutil, subprocess, sys, tempfile
    from pathlib import Path
    calls = []
    real_run = subprocess.run
    def spy(args, *a, **k):
        calls.append(args)
        return real_run(args, *a, **k)
    subprocess.run = spy
    shutil.which = lambda *a, **k: None            # no tool on PATH
    from blocks.clocks import synth
    synth.OUT = Path(tempfile.mkdtemp())            # no gate netlist yet
    import blocks.clocks.block as blk               # the registry's import
    import blocks.amplifier.benches                 # the amplifier's benches import the clock block
    assert not calls, f"import ran {calls}"
    try:
        tuple(blk.BLOCK.flow.cell.devices)
    except synth.SynthError as e:
        assert "yosys is not on PATH" in str(e), e
        print("LAZY-OK")
    else:
        sys.exit("the device list did not need the divider netlist")
""")


def test_import_runs_no_yosys_and_names_missing_yosys():
    p = subprocess.run([sys.executable, "-c", CODE], cwd=ROOT, capture_output=True, text=True, timeout=120,
                       env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert p.returncode == 0 and "LAZY-OK" in p.stdout, p.stdout + p.stderr
