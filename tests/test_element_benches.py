"""Element benches: the reference passes; planted faults fail with a clear message.

Fast subset of the datasheet (tt, 27 C): each check is shown able to fail by a planted fault made by
transforming the element netlist in a temporary folder.
"""
import re

import numpy as np
import pytest

from blocks.element import benches as B
from blocks.element.netlists import netlist as element_netlist
from cpelab import bench, spec, spice

ROWS = spec.load()


def _ok(rid, value):
    ok, msg = ROWS[rid].judge(value)
    return ok, msg


def scale_cap(text: str, inst: str, factor: float) -> str:
    """Planted fault: multiply one gate capacitor's unit count (m and mult) by `factor`."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    out, hit = [], False
    for ln in lines:
        if ln.split() and ln.split()[0] == inst:
            m = int(re.search(r"\bm=(\d+)", ln).group(1))
            new = max(1, round(m * factor))
            ln = re.sub(r"\bm=\d+", f"m={new}", re.sub(r"\bmult=\d+", f"mult={new}", ln))
            hit = True
        out.append(ln)
    assert hit, f"{inst} not in netlist"
    return "\n".join(out) + "\n"


def _imp(dut=None, tag=""):
    """Impedance bench (1), tt 27 C, with the bulk decoupling (the datasheet's typical figures)."""
    return B.IMPEDANCE_ROW.run(dut=dut, tag=tag)[("tt", 27, "")]


def planted(tmp_path, text, name="cpe_element_planted.spice"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_reference_impedance_passes():
    m = _imp(tag="test_")
    for rid, v in (("elem_phase", m["worst_phase"]), ("elem_ca_nominal", m["ca"])):
        ok, msg = _ok(rid, v)
        assert ok, msg
    assert m["band_lo"] <= 1e3 and m["band_hi"] >= 100e3


def test_current_and_voltage_drive_agree():
    """Bench (1) (current drive) and bench (2) at 0 V (voltage drive) measure the same element."""
    a = _imp(tag="test_")
    s = B.series((0.0,)).run(tag="test_")
    assert s["ca"][0] == pytest.approx(a["ca"], rel=1e-3)


@pytest.mark.parametrize("factor", [3.0, 1 / 3.0])
def test_missized_capacitor_fails_phase(tmp_path, factor):
    text = scale_cap(element_netlist().read_text(), "XM2", factor)
    m = _imp(dut=planted(tmp_path, text), tag=f"test_planted{factor:.2f}_")
    ok, msg = _ok("elem_phase", m["worst_phase"])
    assert not ok, f"C2 x{factor:.2f} was not caught: {msg}"
    assert "elem_phase" in msg and "limit" in msg


def test_tuning_ratios_and_bulk_current_pass_and_can_fail(tmp_path):
    v = (0.0, 0.7)
    s = B.series(v).run(tag="test_")
    ok, msg = _ok("elem_tune_series", s["ratio"])
    assert ok, msg
    b = B.bulk((0.0, 0.9)).run(tag="test_")
    for rid, val in (("elem_tune_bulk", b["ratio"]), ("elem_bulk_current", b["i_ua"][-1])):
        ok, msg = _ok(rid, val)
        assert ok, msg
    # planted: the body tied to RET inside the block -> the bulk terminal cannot tune
    text = element_netlist().read_text()
    text, n = re.subn(r"^(XM\w+ RET \w+ RET) PW ", r"\1 RET ", text, flags=re.M)
    assert n == 5, "every gate capacitor's body sits on the p-well net PW (behind the limiter)"
    p = planted(tmp_path, text, "cpe_element_nobulk.spice")
    b2 = B.bulk((0.0, 0.9)).run(dut=p, tag="test_nobulk_")
    ok, msg = _ok("elem_tune_bulk", b2["ratio"])
    assert not ok, msg


def test_mc_seed_reproduces_and_differs():
    n = 3
    a = B.mc(n, seed=11).run(tag="test_a_")["ca"]
    b = B.mc(n, seed=11).run(tag="test_b_")["ca"]
    c = B.mc(n, seed=12).run(tag="test_c_")["ca"]
    assert np.array_equal(a, b), "same seed must reproduce every figure"
    assert not np.allclose(a, c, rtol=0, atol=1e-9), "another seed must change the figures (mismatch on)"
    assert np.ptp(a) > 0, "samples in one run must differ (per-instance mismatch)"


def test_malformed_netlist_names_file(tmp_path):
    text = element_netlist().read_text().replace("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5_typo", 1)
    p = planted(tmp_path, text, "cpe_element_malformed.spice")
    with pytest.raises(spice.SimulationError, match=r"cpe_element_malformed\.spice.*ngspice failed"):
        bench.run(B.IMPEDANCE_ROW.jobs(dut=p, tag="test_malformed_"))


def test_nonconverging_bench_names_file(tmp_path):
    # a zero-volt source across IN-RET inside the block: the series-bias source then fights it
    text = element_netlist().read_text().replace(".ends", "Vshort IN RET 0\n.ends")
    p = planted(tmp_path, text, "cpe_element_shorted.spice")
    with pytest.raises(spice.SimulationError, match=r"cpe_element_shorted\.spice.*ngspice failed"):
        bench.run(B.series((0.7,)).jobs(dut=p, tag="test_short_"))


def test_wrong_level_fails_ca(tmp_path):
    """Planted: every gate capacitor x3 (Ca goes up by about sqrt(3)); elem_ca_nominal must fail."""
    text = element_netlist().read_text()
    for inst in ("XM1", "XM2", "XM3", "XM4", "XMp"):
        text = scale_cap(text, inst, 3.0)
    m = _imp(dut=planted(tmp_path, text), tag="test_planted_level_")
    ok, msg = _ok("elem_ca_nominal", m["ca"])
    assert not ok and m["ca"] > 15, msg
