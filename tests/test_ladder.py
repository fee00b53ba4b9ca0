"""Closed form first, then the synthesis: structure, phase, level, tuning shift, bad input."""
import numpy as np
import pytest

from cpelab.ladder import (LadderInputError, cpe_impedance, phase_error, pseudo_capacitance,
                           synthesize)


def test_closed_form_values():
    # |Z| = 1/(w^0.5 Ca): 399 kOhm at 10 kHz, 1.26 MOhm at 1 kHz for Ca = 10 nF/s^0.5
    assert abs(cpe_impedance(10e3, 0.5, 10e-9)) == pytest.approx(399e3, rel=0.01)
    assert abs(cpe_impedance(1e3, 0.5, 10e-9)) == pytest.approx(1.26e6, rel=0.01)
    assert np.degrees(np.angle(cpe_impedance(5e3, 0.5, 10e-9))) == pytest.approx(-45.0)
    # and it is not a constant: a wrong order moves it
    assert abs(cpe_impedance(10e3, 0.6, 10e-9)) != pytest.approx(399e3, rel=0.01)


def test_default_ladder_meets_phase_and_level():
    lad = synthesize()
    assert lad.n == 4
    assert phase_error(lad) <= 4.0
    f = np.logspace(3, 5, 81)
    ca = pseudo_capacitance(lad.impedance(f), f, 0.5)
    assert np.exp(np.mean(np.log(ca))) == pytest.approx(10e-9, rel=0.01)
    # the ladder sits on the closed form within its ripple
    for fx, z in ((10e3, 399e3), (1e3, 1.26e6)):
        assert abs(lad.impedance(np.array([fx]))[0]) == pytest.approx(z, rel=0.05)


def test_structure_is_geometric():
    lad = synthesize(0.5, 10e-9, (1e3, 100e3), 5)
    r = lad.R[1:] / lad.R[:-1]
    c = lad.C[1:] / lad.C[:-1]
    assert np.allclose(r, r[0]) and np.allclose(c, c[0])
    assert np.log(r[0]) / np.log(r[0] * c[0]) == pytest.approx(0.5)   # r = (ab)^a


@pytest.mark.parametrize("a", [0.3, 0.7])
def test_other_orders(a):
    lad = synthesize(a, 1e-9, (1e3, 100e3), 5)
    assert phase_error(lad) < 2.0


def test_ripple_budget_trades_capacitance():
    free = synthesize(0.5, 10e-9, (1e3, 215e3), 4)
    lean = synthesize(0.5, 10e-9, (1e3, 215e3), 4, ripple_budget=2.5)
    assert phase_error(lean) <= 2.5 + 0.05
    assert lean.C.sum() + lean.Cp < 0.8 * (free.C.sum() + free.Cp)


def test_uniform_capacitance_scaling_shifts_band_and_ca():
    # hand analysis: C -> kC gives Z(s) -> Z(ks), so Ca -> k^a Ca
    lad = synthesize(0.5, 10e-9, (1e3, 215e3), 4)
    k = 2.0
    f = np.logspace(3, 5, 41)
    z1 = lad.impedance(f)
    from cpelab.ladder import ladder_impedance
    z2 = ladder_impedance(lad.R, lad.C * k, lad.Rp, lad.Cp * k, f / k)
    assert np.allclose(z1, z2)


@pytest.mark.parametrize("args, words", [
    ((0.0, 1e-9, (1, 2), 4), "strictly between 0 and 1"),
    ((1.0, 1e-9, (1, 2), 4), "strictly between 0 and 1"),
    ((0.5, -1e-9, (1, 2), 4), "must be positive"),
    ((0.5, 1e-9, (2, 2), 4), "empty or inverted"),
    ((0.5, 1e-9, (5, 2), 4), "empty or inverted"),
    ((0.5, 1e-9, (-1, 2), 4), "positive frequencies"),
    ((0.5, 1e-9, (1,), 4), "two frequencies"),
    ((0.5, 1e-9, (1, 2), 0), "integer >= 1"),
    ((0.5, 1e-9, (1, 2), 2.5), "integer >= 1"),
])
def test_bad_input(args, words):
    with pytest.raises(LadderInputError, match=words):
        synthesize(*args)
    assert issubclass(LadderInputError, ValueError)
