"""Clock cells: committed schematics are the generator's output, netlists are kit devices only,
the divider netlist calls the kit's hd cells without copying them, and stale netlists are redone."""
import os
import re
import time

from blocks.clocks import netlist, schematic, synth


def test_committed_schematics_are_current(tmp_path):
    for new in schematic.generate(tmp_path):
        old = schematic.HERE / new.name
        assert old.is_file(), f"{old} missing: run python -m blocks.clocks.schematic"
        assert old.read_text() == new.read_text(), f"{old} is stale: run python -m blocks.clocks.schematic"


def test_stale_schematic_is_caught(tmp_path, monkeypatch):
    """The check above can fail: another pull-down width changes the schematic text."""
    fets = tuple(f if f.name != "MN1" else schematic.Fet(f.name, f.kind, f.d, f.g, f.s, f.b, 1.0, f.l)
                 for f in schematic.LS_FETS)
    monkeypatch.setattr(schematic, "LS_FETS", fets)
    new = [p for p in schematic.generate(tmp_path) if p.name == "ls_1v8_3v3.sch"][0]
    assert new.read_text() != (schematic.HERE / new.name).read_text()


def _lines(text):
    return [ln for ln in re.sub(r"\n\+", " ", text).splitlines() if ln.strip() and ln[0] not in "*."]


def test_shifter_netlist_is_kit_devices_only():
    text = netlist.netlist("ls_1v8_3v3").read_text()
    assert ".subckt ls_1v8_3v3 IN OUT OUTB DVDD DVSS AVDD AVSS" in text
    lines = _lines(text)
    assert len(lines) == len(schematic.LS_FETS)
    models = {ln.split()[5] for ln in lines}
    assert models <= {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                      "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"}, models
    assert all(ln[0] in "Xx" for ln in lines)          # no R, C, V, E, B, S ... in the block


def test_clock_netlist_structure():
    text = netlist.netlist("chop_clk").read_text()
    assert ".subckt chop_clk MCLK RSTB PH1 PH1B PH2 PH2B DVDD DVSS AVDD AVSS" in text
    body = _lines(text.split(".subckt chop_clk")[1].split(".ends")[0])[1:]   # [0]: the pin list
    assert sorted(ln.split()[-1] for ln in body) == ["chop_div", "ls_1v8_3v3", "ls_1v8_3v3"]


def test_divider_netlist_uses_kit_hd_cells_by_reference():
    text = synth.divider_spice().read_text()
    assert ".subckt chop_div MCLK RSTB PH1 PH2 DVDD DVSS" in text
    cells = synth.cell_counts()
    assert cells.get("sky130_fd_sc_hd__dfrtp_1") == 9        # 7 counter bits + 2 phase registers
    assert all(c.startswith("sky130_fd_sc_hd__") and "lpflow" not in c for c in cells)
    assert ".subckt sky130_fd_sc_hd" not in text              # included from $PDK_ROOT, never copied
    assert all(ln.startswith("Xg") for ln in _lines(text))


def test_missing_stage_divider_is_smaller():
    """The planted divider (N = 6) really has one flip-flop fewer."""
    assert synth.cell_counts(6).get("sky130_fd_sc_hd__dfrtp_1") == 8


def test_stale_netlist_is_redone(tmp_path):
    for p in schematic.generate(tmp_path):
        pass
    first = netlist.netlist("ls_1v8_3v3", out_dir=tmp_path / "nl", src_dir=tmp_path)
    stamp = first.stat().st_mtime
    sch = tmp_path / "ls_1v8_3v3.sch"
    sch.write_text(sch.read_text().replace("W=4\n", "W=3.5\n", 1))
    later = time.time() + 2
    os.utime(sch, (later, later))
    again = netlist.netlist("ls_1v8_3v3", out_dir=tmp_path / "nl", src_dir=tmp_path)
    assert again.stat().st_mtime > stamp
    assert "W=3.5" in again.read_text()
