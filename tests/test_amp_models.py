"""The linearised res_xhigh_po of the amplifier benches against the kit's expression model:
same static gain and bias (the linear model only drops the |V| and substrate-voltage terms at the
stated bias), and thermal noise present in it and absent in the kit model (kit-notes)."""
import numpy as np
import pytest

from blocks.amplifier import benches as b
from blocks.amplifier import characterise as c
from blocks.amplifier import models


@pytest.fixture(scope="module")
def both():
    return c.noise_static(tag="t_models")


def test_linear_model_has_plain_body(tmp_path):
    lin = models.model_text("tt")
    kit = models.model_text("tt", linear_r=False)
    assert "resbodylin" in lin and "abs(v(t1,t2))" not in lin.split(".subckt  sky130_fd_pr__res_xhigh_po ")[1][:3000]
    assert "abs(v(t1,t2))" in kit


def test_gain_same_as_kit_model(both):
    # ac.dat is written by the linear run only; rerun the kit one for its gain
    j = b.Job(tag="t_models_kitgain", deck="noise.spice", linear_r=False, run="", expect=("ac.dat", "noise.dat"))
    wd = b.run_jobs([j])[0]
    a = b.spice.read_table(wd / "ac.dat")
    i = int(np.argmin(np.abs(a[:, 0] - 1e3)))
    g_kit = a[i, 1]
    g_lin = both["g_ac"][int(np.argmin(np.abs(both["f_ac"] - 1e3)))]
    assert g_lin == pytest.approx(g_kit, rel=5e-4)
    assert 99.0 < g_lin < 101.0


def test_resistor_noise_only_in_linear_model(both):
    f = both["f"]
    m = (f > 5e3) & (f < 20e3)
    extra = np.mean(both["s_lin"][m] - both["s_kit"][m])
    # Rg = 2 U / 9 of the unit (13.9 kOhm): 4kT Rg = (15 nV)^2; allow the R2 and Rz shares on top
    assert 0.8 * 4 * 1.38e-23 * 300 * 13.0e3 < extra < 1.6 * 4 * 1.38e-23 * 300 * 14.0e3


# stated agreement of the stand-in with the kit model in the chopped benches (README, 'Resistor model')
TOL_GAIN_REL = 1e-4
TOL_OFFSET_UV = 0.2


def _agree(r):
    return abs(r["dgain_rel"]) < TOL_GAIN_REL and r["doffset_uV"] < TOL_OFFSET_UV


def test_stand_in_matches_kit_model_in_chopped_benches():
    """tt 27 C: chopped gain and the offset of Monte Carlo seed 2, stand-in vs kit model."""
    r = c.res_compare(seeds=(2,), tag="t_rcmp")
    assert _agree(r), r


def test_comparison_catches_a_wrong_stand_in():
    """Planted: the stand-in side simulates Rg 1 % long (all units share one model, so a uniform
    model error cancels in R2/Rg; a 1 % ratio error is what a wrong stand-in could cost).  Gain
    only (no seeds)."""
    import dataclasses
    from blocks.amplifier import design
    amp = b.variant_netlist("rg1.01", dataclasses.replace(design.Sizes(), rg_scale=1.01))
    r = c.res_compare(seeds=(), tag="t_rcmp_fault", lin_amp=amp)
    r["doffset_uV"] = 0.0
    assert not _agree(r), r
