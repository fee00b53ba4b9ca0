"""Issue 8, item 3: the element's load at IN is max(1 pF, the amplifier's measured input capacitance
+ routing).  The amplifier's chopped deck is run with a sine on INP alone (tt 27 C, schematic, the
CI stand-in resistor; the kit resistor gave the same 534.4 fF, blocks.element.amp_load) and the
sizing's C_LOAD must be what that measurement gives; a planted larger input capacitance fails."""
import pytest

from blocks.element import amp_load, sizing


@pytest.fixture(scope="module")
def cin():
    r = amp_load.measure((("tt", 27.0),), tag="test_amp_cin")
    return r[0]["c_in_F"]


def test_amplifier_input_capacitance_measured(cin):
    assert 0.2e-12 < cin < 1.5e-12, f"{cin * 1e15:.1f} fF"


def test_sizing_load_is_the_measured_rule(cin):
    assert amp_load.check(cin) == []
    assert sizing.element_sizing().c_load == sizing.C_LOAD


def test_planted_larger_amplifier_input_fails(cin):
    # an amplifier input of 1.0 pF (e.g. a pair twice as wide) would need 1.06 pF at IN
    assert amp_load.check(1.0e-12), "the load check cannot fail"
    assert amp_load.load_f(1.0e-12) == pytest.approx(1.06e-12)
    assert amp_load.load_f(cin) == amp_load.C_FLOOR
