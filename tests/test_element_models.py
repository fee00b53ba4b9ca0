"""The trimmed model files reproduce the full combined library; the temperature correction of
res_xhigh_po follows the combined model card's expression; the noise flag restores thermal noise."""
import numpy as np
import pytest

from blocks.element import benches as B
from blocks.element.benches import TB, read_z
from blocks.element.netlists import netlist
from cpelab import bench, models, spice
from cpelab.bench import WORK, Job


def _zac(tag, corner, **kw):
    return Job(TB / "zac.spice", tag, {"TEMP": 27, **B.FIXED}, corner=corner, dut=netlist(),
               expect=("z.dat",), **kw)


@pytest.mark.parametrize("corner,mm", [("tt", False), ("ss", False), ("hh", False)])
def test_trimmed_equals_full_library(corner, mm):
    jobs = [_zac(f"test_full_{corner}", corner, full_lib=True, rtc=False),
            _zac(f"test_trim_{corner}", corner, rtc=False)]
    (f1, z1), (f2, z2) = (read_z(w) for w in bench.run(jobs))
    assert np.array_equal(f1, f2)
    assert np.max(np.abs(z2 / z1 - 1)) < 1e-9


def test_corner_sections_differ():
    """The check above can fail: another section gives another impedance."""
    jobs = [_zac("test_c_tt", "tt"), _zac("test_c_hh", "hh")]
    (_, z1), (_, z2) = (read_z(w) for w in bench.run(jobs))
    assert np.max(np.abs(z2 / z1 - 1)) > 0.05


def _rtemp(rtc, T):
    return Job(TB / "rtemp.spice", f"test_rt_{'tc' if rtc else 'kit'}_{T}", {"TEMP": T}, rtc=rtc, expect=("rtemp.dat",))


def test_resistor_temperature_coefficient_follows_model_card():
    """R(T)/R(25 C) of the trimmed models = the combined card's own expression, tc1 = -1.47e-3 -
    5e-7 rs (rs per corner), tc2 = 2.7e-6, tnom 25, which ngspice itself does not apply."""
    temps = (-40, 25, 85)
    jobs = [Job(TB / "rtemp.spice", f"test_rt_{c}_{'tc' if rtc else 'kit'}_{T}", {"TEMP": T}, corner=c, rtc=rtc,
                expect=("rtemp.dat",)) for c in ("tt", "hh", "ll") for rtc in (True, False) for T in temps]
    r = np.array([spice.read_table(w / "rtemp.dat").ravel()[-1] for w in bench.run(jobs)]).reshape(3, 2, 3)
    for (corner, rs), (tc, kit) in zip((("tt", 2000), ("hh", 2300), ("ll", 1700)), r):
        assert tc[1] == pytest.approx(kit[1], rel=1e-9), "no change at the card's tnom (25 C)"
        assert abs(kit[0] / kit[1] - 1) < 1e-3, "the combined model is flat in T (kit-notes); if not, revisit"
        want = [models.r_temp_factor(T, rs) for T in temps]
        np.testing.assert_allclose(tc / tc[1], want, rtol=1e-3, err_msg=f"{corner}: not the card's tc")
        # the check can fail: the kit as ngspice runs it, or the rs-free -1.47e-3 alone, do not pass
        assert np.max(np.abs(kit / kit[1] / want - 1)) > 0.1
        old = [1 - 1.47e-3 * (T - 25) + 2.7e-6 * (T - 25) ** 2 for T in temps]
        assert np.max(np.abs(np.array(old) / want - 1)) > 0.05
    assert r[1, 0, 0] / r[1, 0, 1] > r[2, 0, 0] / r[2, 0, 1], "hh (higher rs) has the steeper tc"


def test_noise_flag_restores_thermal_noise():
    m = B.NOISE.run(tag="test_")
    band = (m["noisy"]["f"] >= 1e2) & (m["noisy"]["f"] <= 1e6)
    np.testing.assert_allclose(m["noisy"]["ratio"][band], 1.0, rtol=0.01)
    assert np.max(m["kit"]["ratio"][band]) < 0.5, "kit model as is: body resistor noiseless in ngspice"
