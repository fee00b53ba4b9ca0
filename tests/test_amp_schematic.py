"""The amplifier's committed schematic is what design.py generates; its xschem netlist holds only
kit devices; the gain network's unit count gives 1 + 2 R2/Rg = 100; the checks can fail."""
import re

import pytest

from cpelab.netlist import ideal_elements
from blocks.amplifier import benches, design
from blocks.amplifier.block import KIT_DEVICES

def _lines(text):
    return [ln for ln in re.sub(r"\n\+", " ", text).splitlines() if ln.strip() and ln.strip()[0] not in "*."]


def non_kit(text):
    """The house check (cpelab.netlist.ideal_elements) against the block's declared kit devices."""
    return ideal_elements(text, KIT_DEVICES)


def test_committed_schematic_is_current(tmp_path):
    sch, sym = design.write(tmp_path)
    for new in (sch, sym):
        old = design.HERE / new.name
        assert old.is_file(), f"{old} missing: run python -m blocks.amplifier.design"
        assert old.read_text() == new.read_text(), f"{old} is stale: run python -m blocks.amplifier.design"


def test_stale_schematic_is_caught(tmp_path):
    s = design.Sizes(w_in=190.0)
    sch, _ = design.write(tmp_path, s)
    assert sch.read_text() != (design.HERE / sch.name).read_text()


def test_netlist_from_xschem_has_pins_and_kit_devices_only():
    text = benches.amp_netlist().read_text()
    assert ".subckt chopper_ia " + " ".join(design.PINS) in text
    assert non_kit(text) == []
    n = len(_lines(text))
    assert n == len(design.devices())


@pytest.mark.parametrize("line", ["C1 OUTP OUTN 10p", "R9 FBP FBN 14k", "Bx OUTP 0 v=v(INP)*100",
                                  "E1 OUTP 0 INP INN 1e5", "XU1 INP INN OUTP ideal_opamp",
                                  ".include ideal.lib"])
def test_ideal_element_is_caught(line):
    text = benches.amp_netlist().read_text().replace(".ends", line + "\n.ends")
    assert non_kit(text), f"planted {line!r} not caught"


def test_gain_network_counts():
    s = design.Sizes()
    text = benches.amp_netlist().read_text()
    units = {}
    for ln in _lines(text):
        if "res_xhigh_po_0p35" in ln:
            name = ln.split()[0]
            units.setdefault(re.match(r"X(RG\d*|R2P|R2N|[AB]_RZ)", name).group(1)[:3], []).append(ln)
    assert len(units["R2P"]) == len(units["R2N"]) == s.n_r2
    rg = [k for k in units if k.startswith("RG")]
    assert sum(len(units[k]) for k in rg) == s.n_rg * s.n_rg_par
    # 1 + 2 R2/Rg with R2 = n_r2 U and Rg = n_rg U / n_rg_par
    assert 1 + 2 * s.n_r2 / (s.n_rg / s.n_rg_par) == pytest.approx(100.0)
    assert all(f"L={s.l_unit:g} " in ln for k in ("R2P", "R2N") for ln in units[k])
