"""C1's top-plate routing (issue 13, blocks/filter/mim_coupling.py): Magic's sky130A extraction adds a
met4-to-met3 capacitance over the whole capm area (capm is on its own plane, out of the metal stack, so
it does not shield met4 from the bottom plate); the filter therefore reaches the MIM top plates with
narrow met4 straps.  Checked here: the extraction of the 2 x 2 test structures (full met4 cover against
straps) shows the effect and its reduction, the MIM devices stay the same, and the layout check
(met4 cover of capm) fails a fully covered array (the planted fault; the reference layout's cover is
checked in tests/test_filter_layout.py).  ~10 s."""
import pytest

from blocks.filter import mim_coupling as M
from blocks.filter.block import LAYOUT_DRAWN, LAYOUT_MISSING
from cpelab.signoff import pex
from cpelab.spice import BUILD

pytestmark = pytest.mark.skipif(not LAYOUT_DRAWN, reason=LAYOUT_MISSING)
WORK = (BUILD / "filter/mimtest_tests").resolve()


@pytest.fixture(scope="module")
def extracted():
    out = {}
    for kind in ("full", "strap"):
        gds, geo = M.structure(kind, 2, WORK)
        net = pex.run_pex(gds, f"{kind}2", ("A", "B"), "c", WORK / f"pex_{kind}2", timeout=300)
        out[kind] = (gds, geo, M.caps(net))
    return out


def test_structures_keep_the_mim_devices(extracted):
    for kind, (_, geo, c) in extracted.items():
        assert c["mim"] == [(28.72, 28.72)] * 4, kind
        assert geo["capm_um2"] == pytest.approx(4 * 28.72 ** 2, rel=0.01), kind


def test_magic_counts_met4_over_capm_and_straps_cut_it(extracted):
    full, strap = extracted["full"], extracted["strap"]
    # full cover: ~0.09 fF/um^2 over the capm area covered (measured 0.302 pF on 3243 um^2)
    per_um2 = full[2]["A-B"] / full[1]["ov_in_capm_um2"]
    assert 0.07e-15 < per_um2 < 0.12e-15
    # the real overlap outside capm is a small part of it: the rest is counted over the capm area
    assert full[1]["ov_out_capm_um2"] < 0.02 * full[1]["ov_in_capm_um2"]
    # straps: at least 5x less (measured 36.9 fF, 8.2x)
    assert strap[2]["A-B"] < full[2]["A-B"] / 5


def test_met4_cover_check_fails_a_full_cover(extracted):
    """The layout check (the filter's reference layout: tests/test_filter_layout.py) on the planted fault,
    the generator's full met4 plates (the phase-C routing before issue 13's fix), and on the straps."""
    assert M.met4_cover(extracted["full"][0], "full2") > M.MAX_COVER
    assert M.met4_cover(extracted["strap"][0], "strap2") < M.MAX_COVER
