"""Issue 12 (the self-test core, blocks/selftest): the core built from the three blocks' own cells
signs off, its system bench on the C-only extraction (the clock cell's level shifters extracted with
the core, the hd divider replayed) reads the element's |Z| and phase through the amplifier within
the rows, the clock path at the amplifier's switches meets the clock rows, and each planted fault (a COPY of the GDS) fails the check meant to
catch it:
  AVDD shorted to DVDD -> LVS;  an open in the amplifier's input route (element -> INP) -> LVS;
  a met3 spacing cut -> DRC (Magic);  the amplifier's guard ring cut inside the core -> structure;
  two clock wires swapped in the layout (demodulator mis-phased) -> the offset check after extraction;
  100 pF on a phase line (planted in the extracted netlist) -> the clock edge row.
One build and one extraction are shared (module fixtures); the simulators and tools run at most 3
at a time.  CPELAB_LONG=1 adds the KLayout deck (feol, beol, offgrid) and the conductor-only
connectivity check on the reference core (both part of `make selftest-signoff` and the long-form
datasheet)."""
import math
import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from blocks.selftest import signoff as so
from blocks.selftest import system as S
from blocks.selftest.layout import OUT
from cpelab import spec
from cpelab.bench import workers_default

FLOW = so.FLOW
LONG = os.environ.get("CPELAB_LONG") == "1"
W = OUT.parent / "test"


@pytest.fixture(scope="module")
def core():
    return FLOW.build_into(W / "selftest_core.gds")


@pytest.fixture(scope="module")
def faults(core):
    return {k: fn(core, W / "faults" / k / "selftest_core.gds") for k, fn in so.FAULTS.items()}


CLK = "extracted"        # the judged clock path: the core's extracted shifters + the divider's replay


def _pex(gds, tag):
    return FLOW.run_pex(gds, "c", W / f"pex_{tag}", view=S.view(CLK))


def _offset(gds, tag):
    return S.offset(_pex(gds, tag), clocks=CLK, tag=f"ci_{tag}", maxstep="1u")


def _system(gds):
    dut = _pex(gds, "ref")
    r = S.collect(dut, clocks=CLK, tag="ci_system", log=lambda *a: None, maxstep=S.MAXSTEP_CI)
    r["dut"] = dut
    return r


def _loaded_phase(src):
    """Planted netlist fault for the clock-path rows: 100 pF from CK_PH1 to AVSS inside the
    extracted core `src` (a phase line loaded as by a short to a large plate): slow edges, less
    non-overlap."""
    text = src.read_text()
    k = text.lower().rindex(".ends")
    bad = W / "f_loaded_phase" / src.name
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(text[:k] + "Cfault CK_PH1 AVSS 100p\n" + text[k:])
    return S.offset(bad, clocks=CLK, tag="ci_loaded_phase", maxstep="1u")


@pytest.fixture(scope="module")
def checks(core, faults):
    sch = FLOW.schematic_netlist()
    with ThreadPoolExecutor(workers_default(3)) as ex:       # CPELAB_JOBS / the CPU affinity
        jobs = {"system": ex.submit(_system, core),
                "drc": ex.submit(FLOW.run_drc_magic, core, W / "drc"),
                "lvs": ex.submit(FLOW.run_lvs, core, sch, W / "lvs"),
                "short_lvs": ex.submit(FLOW.run_lvs, faults["supply_short"], sch, W / "f_short_lvs"),
                "open_lvs": ex.submit(FLOW.run_lvs, faults["open_input"], sch, W / "f_open_lvs"),
                "spacing_drc": ex.submit(FLOW.run_drc_magic, faults["spacing"], W / "f_spacing_drc"),
                "swap_offset": ex.submit(_offset, faults["swap_demod"], "swap")}
        out = {k: f.result() for k, f in jobs.items()}
    out["loaded_phase"] = _loaded_phase(out["system"]["dut"])     # on the reference extraction
    return out


def test_reference_drc_magic(checks):
    assert checks["drc"] == 0


def test_reference_lvs(checks):
    r = checks["lvs"]
    assert r["match_unique"] and not r["property_errors"] and not r["pin_mismatch"], r["lines"]
    assert r["pass"] and r["devices"] == []
    # the amplifier's dummies and the element's RET-tied ones (AVSS in the core), counted exactly
    assert r["dummies"] == so.expected_dummies()


def test_reference_lvs_counts_through_the_blocks(checks):
    """The device comparison reads through the blocks' subcircuits (Cell.lvs_flat): the schematic
    side holds every kit device of the three blocks plus RREF, not zero."""
    c = FLOW.device_counts(checks["lvs"]["layout_netlist"], checks["lvs"]["schematic"])
    assert c["sky130_fd_pr__nfet_g5v0d10v5"]["schematic"] > 100
    assert c["sky130_fd_pr__res_xhigh_po_1p41"]["schematic"] >= 1
    assert any(m.startswith("sky130_fd_sc_hd__") and v["schematic"] == v["layout"] > 0 for m, v in c.items())


def test_reference_structure(core):
    assert FLOW.check_structure(core) == []


def test_fault_supply_short_fails_lvs(checks):
    r = checks["short_lvs"]
    assert not r["pass"], r["lines"]


def test_fault_open_input_fails_lvs(checks):
    r = checks["open_lvs"]
    assert not r["pass"], r["lines"]


def test_fault_spacing_fails_drc(checks):
    assert checks["spacing_drc"] > 0


def test_fault_guard_cut_fails_structure(faults):
    p = FLOW.check_structure(faults["guard_cut"])
    assert p, "a cut guard ring passed the structure check"
    # the message names the cell whose ring is open (it used to say "the element" for every cell)
    assert any(m.startswith("chopper_ia:") for m in p) and not any("element" in m for m in p), p


def test_fault_swap_demod_fails_offset(checks):
    rows = spec.load()
    r = checks["swap_offset"]
    ok, msg = rows["selftest_offset"].judge(abs(r["offset_uV"]))
    assert not ok, msg


def test_system_offset_row(checks):
    rows = spec.load()
    r = checks["system"]
    ok, msg = rows["selftest_offset"].judge(abs(r["offset_uV"]))
    assert ok, msg


def test_clock_path_rows_after_extraction(checks):
    """Non-overlap, edges and duty error of the four phases as the amplifier's switches see them in
    the extraction (shifters extracted, divider replayed), within the clock block's own limits."""
    rows = spec.load()
    c = checks["system"]["clk"]
    assert c["n_nov"] >= 4 and c["n_edges"] >= 8, c
    for rid, k in (("selftest_clk_nonoverlap", "nonoverlap_ns"), ("selftest_clk_edge", "edge_ns"),
                   ("selftest_clk_duty", "duty_pct")):
        ok, msg = rows[rid].judge(c[k])
        assert ok, msg


def test_fault_loaded_phase_fails_clock_rows(checks):
    """100 pF on CK_PH1 (planted in the extracted netlist): the edge row fails."""
    rows = spec.load()
    c = checks["loaded_phase"]["clk"]
    assert c["edge_ns"] is None or not rows["selftest_clk_edge"].judge(c["edge_ns"])[0], c


def _phases(t, ph1, ph2, edge=1e-9):
    """Four phase waveforms (0 / 3.3 V, linear edges) from high intervals of PH1 and PH2."""
    import numpy as np

    def wave(iv):
        v = np.zeros_like(t)
        for a, b in iv:
            v = np.maximum(v, np.clip(np.minimum((t - a) / edge, (b - t) / edge), 0, 1))
        return 3.3 * v
    p1, p2 = wave(ph1), wave(ph2)
    return {"PH1": p1, "PH1B": 3.3 - p1, "PH2": p2, "PH2B": 3.3 - p2}


def test_clock_rows_can_fail_on_measured_waveforms():
    """The clock-path measure and rows on constructed phase waveforms (no simulator): a 20 ns
    non-overlap fails selftest_clk_nonoverlap, PH1 8 us shorter than PH2 fails selftest_clk_duty, 1 ns edges
    and 781 ns non-overlap pass (the edge row's circuit fault is the 100 pF line above)."""
    import numpy as np
    rows = spec.load()
    t = np.linspace(0, 110e-6, 220001)
    good = S.clock_path(t, _phases(t, [(0.3905e-6, 49.6095e-6), (100.3905e-6, 149e-6)], [(50.3905e-6, 99.6095e-6)]),
                        3.3, 0, 100e-6, 5e-6)
    for rid, k in (("selftest_clk_nonoverlap", "nonoverlap_ns"), ("selftest_clk_edge", "edge_ns"),
                   ("selftest_clk_duty", "duty_pct")):
        assert rows[rid].judge(good[k])[0], (rid, good)
    short = S.clock_path(t, _phases(t, [(0.3905e-6, 49.6095e-6), (100.3905e-6, 149e-6)], [(49.63e-6, 99.6095e-6)]),
                         3.3, 0, 100e-6, 5e-6)
    assert not rows["selftest_clk_nonoverlap"].judge(short["nonoverlap_ns"])[0], short
    duty = S.clock_path(t, _phases(t, [(0.3905e-6, 45.6095e-6), (100.3905e-6, 149e-6)], [(46.3905e-6, 99.6095e-6)]),
                        3.3, 0, 100e-6, 5e-6)
    assert not rows["selftest_clk_duty"].judge(duty["duty_pct"])[0], duty


def test_system_reads_the_element(checks):
    """|Z| and phase at 1, 2.5, 4 kHz from the amplifier's output within the rows of the element's
    own figures (its own bench at the same corner and series bias)."""
    rows = spec.load()
    c = checks["system"]["cmp"]
    for rid, v in (("selftest_z_mag", c["mag_err_pct"]), ("selftest_z_phase", c["ph_err_deg"])):
        ok, msg = rows[rid].judge(v)
        assert ok, msg
    assert all(math.isfinite(e["mag_st"]) for e in c["per_tone"])


def test_system_without_calibration_would_fail(checks):
    """The G(f) calibration is what makes the rows: with G = 100 assumed, the amplifier's own
    transfer (phase lag 3-12 deg at 1-4 kHz) fails the phase row (the check can fail)."""
    rows = spec.load()
    ok, _ = rows["selftest_z_phase"].judge(checks["system"]["uncal"]["ph_err_deg"])
    assert not ok


@pytest.mark.skipif(not LONG, reason="long form only (CPELAB_LONG=1): KLayout deck on the whole core")
def test_reference_drc_klayout(core):
    assert FLOW.run_drc_klayout(core, W / "drc_klayout") == 0


@pytest.mark.skipif(not LONG, reason="long form only (CPELAB_LONG=1): conductor-only connectivity")
def test_reference_connectivity(core):
    assert FLOW.check_connectivity(core) == []


def test_schematic_is_generated():
    """The committed selftest_core.sch/.sym and the block symbols are what the generator writes."""
    from blocks.selftest import schematic
    assert (schematic.HERE / "selftest_core.sch").read_text() == schematic.schematic_text()
    assert (schematic.HERE / "selftest_core.sym").read_text() == schematic.core_symbol()
    for s in schematic.BLOCKS:
        assert (schematic.HERE / f"{s}.sym").read_text() == schematic.block_symbol(s)


@pytest.mark.skipif(not LONG, reason="long form only (CPELAB_LONG=1): extracts the amplifier cell once more")
def test_exact_counts_against_the_blocks(core, checks, tmp_path):
    """Per (model, W per finger, L) the core holds exactly the blocks' devices plus RREF; one
    element finger removed from the extracted netlist (a planted netlist fault) is reported."""
    assert so.exact_counts(core) == []
    lay = checks["lvs"]["layout_netlist"]
    lines = lay.read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith("X") and "nfet_g5v0d10v5" in ln and " l=20" in ln)
    bad = tmp_path / "missing_finger.spice"
    bad.write_text("\n".join(lines[:k] + lines[k + 1:]) + "\n")
    probs = so.exact_counts(core, lay_sp=bad, work=tmp_path / "w")
    assert probs and any("nfet_g5v0d10v5" in p for p in probs), probs


def test_pins_are_pin_shapes_at_the_edge(core):
    """Every pin of the core: a label on a pin-purpose layer's companion label layer, inside a pin
    shape that touches the cell's bounding box; each pin once."""
    import klayout.db as db
    from blocks.selftest.layout import L, PINS, TOP
    ly = db.Layout()
    ly.read(str(core))
    top = ly.cell(TOP)
    bb = top.bbox()
    found = {}
    for m in ("m1", "m2", "m3", "m4"):
        boxes = [s.bbox() for s in top.shapes(ly.layer(*L[f"{m}_pin"])).each()]
        for t in top.shapes(ly.layer(*L[f"{m}_lbl"])).each():
            if t.is_text():
                p = t.text.trans.disp
                b = [b for b in boxes if b.contains(db.Point(p.x, p.y))]
                found.setdefault(t.text.string, []).extend(b)
    assert sorted(found) == sorted(PINS), found.keys()
    for name, bs in found.items():
        assert len(bs) == 1, (name, bs)
        b = bs[0]
        assert min(b.left - bb.left, bb.right - b.right, b.bottom - bb.bottom, bb.top - b.top) == 0, (name, b, bb)
