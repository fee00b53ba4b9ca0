"""The trimmed clock model file gives the same waveforms as the kit's library section."""
import numpy as np

from blocks.clocks import benches as b
from blocks.clocks import models
from cpelab.spice import read_table, run


def test_trimmed_models_equal_full_section():
    deck = b.ls_deck(b.NOMINAL)
    full = deck.replace(f'.include "{models.model_file("tt")}"', models.full_section("tt"))
    assert full != deck
    out = []
    for name, text in (("trim", deck), ("full", full)):
        wd = b.OUT / f"models_{name}"
        run(text, name=f"models_{name}", workdir=wd, timeout=180, expect=("ls.txt",))
        out.append(read_table(wd / "ls.txt"))
    assert out[0].shape == out[1].shape
    assert np.max(np.abs(out[0][:, 1:4] - out[1][:, 1:4])) < 1e-6
