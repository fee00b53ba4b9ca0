"""SG13G2 element benches: every element row passes over the kit's corners and temperatures; planted
faults fail: a mis-sized capacitor fails the phase row (as on SKY130); MC seeds reproduce and differ."""
import os
import re

import numpy as np
import pytest

# CI runs the short forms; CPELAB_LONG=1 runs every corner x temperature and all 30 MC runs
LONG = os.environ.get("CPELAB_LONG") == "1"

from blocks.element_sg13g2 import benches as bench
from blocks.element_sg13g2 import kit
from cpelab import spice


@pytest.fixture(scope="module")
def netlist():
    from blocks.element_sg13g2 import schematic
    return schematic.netlist(out_dir=kit.BUILD / "test_netlist")


def scale_gate(text: str, cap: str, factor: float) -> str:
    """Planted fault: every device instance of one gate capacitor (XM<cap>_*) with its W times factor."""
    n = [0]

    def f(m):
        n[0] += 1
        return m.group(1) + f"w={float(m.group(2)) * factor:.4f}u"
    out = re.sub(rf"^(XM{cap}_\d+ .*?)w=([0-9.]+)u", f, text, flags=re.M)
    assert n[0] > 0, f"no XM{cap}_ instance in the netlist"
    return out


def test_all_rows_pass_over_corners_and_temperatures(netlist):
    conds = bench.ALL_CONDITIONS if LONG else bench.SHORT_CONDITIONS
    res = bench.sweep(netlist=netlist, tag="test_", conditions=conds)
    assert len(res) == len(conds) and len(bench.ALL_CONDITIONS) == 7 * 3
    verdicts = bench.judge_rows(res)
    for rid, (ok, worst, msg) in verdicts.items():
        assert ok, msg
    # the series tuning meets the brief's own 1.5 on this kit (the SKY130 column had to go to 1.35)
    assert min(r["tune_series"] for r in res) >= 1.5


@pytest.mark.parametrize("factor", [0.5, 1.6])
def test_missized_capacitor_fails_phase_row(tmp_path, netlist, factor):
    bad = tmp_path / "cpe_element_sg13g2_missized.spice"
    bad.write_text(scale_gate(netlist.read_text(), "1", factor))
    r = bench.measure("tt", 27.0, netlist=bad, workdir=tmp_path / "run")
    ok, _, msg = bench.judge_rows([r])["elem_phase"]
    assert not ok and "elem_phase" in msg and "off by" in msg


def test_monte_carlo_seeded_per_instance(netlist):
    n = bench.MC_N if LONG else 10
    a = bench.monte_carlo(netlist, n=n, seed=bench.MC_SEED, workdir=kit.BUILD / "test_mc_a")
    b = bench.monte_carlo(netlist, n=3, seed=bench.MC_SEED, workdir=kit.BUILD / "test_mc_b")
    c = bench.monte_carlo(netlist, n=3, seed=bench.MC_SEED + 100, workdir=kit.BUILD / "test_mc_c")
    ca = [np.array([x["ca0"] for x in r]) for r in (a, b, c)]
    assert len(a) == n
    assert np.array_equal(ca[0][:3], ca[1]), "the same seeds must reproduce every sample"
    assert not np.allclose(ca[0][:3], ca[2], rtol=0, atol=1e-9), "other seeds must change the samples"
    assert np.ptp(ca[0]) > 0, "runs with different seeds must differ (mismatch on)"
    v = bench.judge_rows([{**x, "ca0": x["ca0"], "ib_uA": 0.0} for x in a])
    for rid in ("elem_phase", "elem_ca_nominal", "elem_tune_series", "elem_tune_bulk"):
        assert v[rid][0], v[rid][2]


def test_spurious_operating_point_is_rejected(tmp_path, netlist):
    # without the nodeset the kit's isolbox model lands on its nonphysical solution: must not pass
    deck = tmp_path / "ztune_nonodeset.spice"
    deck.write_text((kit.TB / "ztune.spice").read_text().replace(".nodeset v(vb)=0", ""))
    b = bench.BENCHES["tune"].with_(deck=deck)
    with pytest.raises(spice.SimulationError, match="nonphysical operating point"):
        b.run((("tt", 27.0),), dut=netlist, tag="nonodeset_", workers=1)


def _noise_ratio(m):
    band = (m["f"] >= 1e3) & (m["f"] <= 1e5)
    return m["ratio"][band]


def test_noise_is_the_passive_networks(tmp_path, netlist):
    m = bench.BENCHES["noise"].run(dut=netlist, tag="test_")
    assert np.all(np.abs(_noise_ratio(m) - 1) < 0.01), _noise_ratio(m)
    # planted: a noiseless 1 MOhm across the element (ngspice noisy=0) lowers the noise below sqrt(4kT Re Z)
    bad = tmp_path / "quiet.spice"
    bad.write_text(re.sub(r"^\.ends", "Rquiet IN RET 1meg noisy=0\n.ends", netlist.read_text(), count=1, flags=re.M))
    mb = bench.BENCHES["noise"].run(dut=bad, tag="test_quiet_")
    assert np.max(_noise_ratio(mb)) < 0.95, _noise_ratio(mb)
