"""The simulator wrapper: clear errors for a missing ngspice, a bad deck, a hang, a missing kit."""

import pytest

from cpelab import spice


def test_runs_and_reads(tmp_path):
    deck = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
wrdata out.dat v(b)
.endc
.end
"""
    wd = spice.run(deck, name="divider", workdir=tmp_path / "w", expect=("out.dat",))
    assert spice.read_table(wd / "out.dat")[0, 1] == pytest.approx(0.5)


def test_malformed_deck_names_file_and_cause(tmp_path):
    deck = "* bad\nV1 a 0 1\nX1 a b nosuchsubckt\n.control\nop\nwrdata out.dat v(a)\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match=r"broken_deck: ngspice failed: .*nosuchsubckt"):
        spice.run(deck, name="broken_deck", workdir=tmp_path / "w", expect=("out.dat",))


def test_timeout_is_reported(tmp_path):
    deck = "* long\nV1 a 0 sin(0 1 1k)\nR1 a 0 1k\n.control\ntran 1n 10\nwrdata out.dat v(a)\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError, match="did not finish within 2 s"):
        spice.run(deck, name="slow", workdir=tmp_path / "w", timeout=2, expect=("out.dat",))


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="ngspice is not on PATH"):
        spice.run("* x\n.end\n", workdir=tmp_path / "w")


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="SKY130 kit not found"):
        spice.run("* x\n.lib $MODELS tt\n.end\n", workdir=tmp_path / "w")


def test_empty_output_is_error(tmp_path):
    p = tmp_path / "e.dat"
    p.write_text("")
    with pytest.raises(spice.SimulationError, match="empty|cannot read"):
        spice.read_table(p)
