"""The trimmed clock model file (cpelab.models with keep=KEEP_HD, legacy=LEGACY_HD) gives the same
waveforms as the kit's full library section (the runner's full_lib job)."""
import numpy as np

from blocks.clocks import benches as b
from cpelab.bench import run
from cpelab.spice import read_table


def test_trimmed_models_equal_full_section():
    _, (trim,) = b.ls_jobs([b.NOMINAL])
    _, (full,) = b.ls_jobs([b.NOMINAL], full_lib=True)
    assert ".lib " in full.text() and ".lib " not in trim.text()
    out = [read_table(wd / "ls.txt") for wd in run([trim, full], workers=2)]
    assert out[0].shape == out[1].shape
    assert np.max(np.abs(out[0][:, 1:4] - out[1][:, 1:4])) < 1e-6
