"""The trimmed model files reproduce the full combined library; the temperature correction of
res_xhigh_po matches the ngspice library; the noise flag restores thermal noise."""
import numpy as np
import pytest

from blocks.element import benches as B
from blocks.element.benches import TB, read_z
from blocks.element.netlists import netlist
from cpelab import bench, spice
from cpelab.bench import WORK, Job


def _zac(tag, corner, **kw):
    return Job(TB / "zac.spice", tag, {"TEMP": 27, "CDEC": "1u"}, corner=corner, dut=netlist(),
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


def test_resistor_temperature_coefficient_matches_ngspice_library():
    temps = (-40, 27, 85)
    kws = [j.kwargs(WORK) for T in temps for j in (_rtemp(True, T), _rtemp(False, T))]
    ng = spice.pdk_root() / "sky130A/libs.tech/ngspice/sky130.lib.spice"
    for T in temps:
        kws.append(dict(deck=(TB / "rtemp.spice").read_text().replace(".include $MODELS", ".lib $MODELS tt")
                        .replace("$TEMP", str(T)), name="rtemp.spice", workdir=WORK / f"test_rt_ng_{T}",
                        expect=("rtemp.dat",), models=ng, timeout=180))
    wds = spice.run_many(kws)
    r = np.array([spice.read_table(w / "rtemp.dat").ravel()[-1] for w in wds])
    tc, kit, ngl = r[0:6:2], r[1:6:2], r[6:]
    assert tc[1] == pytest.approx(kit[1], rel=1e-9), "no change at the 27 C reference"
    assert abs(kit[0] / kit[1] - 1) < 1e-3, "the combined model is flat in T (kit-notes); if not, revisit"
    np.testing.assert_allclose(tc / tc[1], ngl / ngl[1], rtol=2e-3)
    assert tc[0] / tc[1] > 1.05 and tc[2] / tc[1] < 0.95


def test_noise_flag_restores_thermal_noise():
    m = B.NOISE.run(tag="test_")
    band = (m["noisy"]["f"] >= 1e2) & (m["noisy"]["f"] <= 1e6)
    np.testing.assert_allclose(m["noisy"]["ratio"][band], 1.0, rtol=0.01)
    assert np.max(m["kit"]["ratio"][band]) < 0.5, "kit model as is: body resistor noiseless in ngspice"
