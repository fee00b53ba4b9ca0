"""Issue 8, section 4: the generic sign-off section of the datasheet writer, the KLayout DRC per
deck, the plot helpers, and no run times in any committed datasheet.  Each check is shown able to
fail (a failing record prints FAIL, a planted spacing error fails the beol deck only, a run time
planted into a datasheet text is caught)."""
import re
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from cpelab import datasheet as DS
from cpelab import plots as P
from cpelab.signoff import drc
from cpelab.signoff.connect import KIT as L

ROOT = Path(__file__).resolve().parents[1]


def _record(**kw):
    rec = {"top": "cell", "gds": "cell.gds", "drc_magic": 0, "drc_klayout": {"feol": 0, "beol": 0, "offgrid": 0},
           "lvs_pass": True, "lvs_netgen": "match uniquely", "lvs_property_errors": False, "lvs_devices": [],
           "lvs_counts": {"sky130_fd_pr__nfet_g5v0d10v5": {"layout": 190, "schematic": 190}},
           "structure_rules": ["well_ring (n-well ring)"], "structure": [], "connectivity": [],
           "pins_reach": {"DNW": ("ntap", "dnwell")}, "area_mm2": 0.09, "area_limit_mm2": 0.1}
    rec.update(kw)
    return rec


def _rows(text):
    return {ln.split("|")[1].strip(): ln.split("|")[2].strip() for ln in text if ln.startswith("| ") and
            ln.count("|") >= 4}


def test_signoff_section_all_pass():
    L_ = DS.signoff_section(_record())
    rows = _rows(L_)
    assert rows["DRC Magic drc(full)"] == "PASS"
    assert all(rows[f"DRC KLayout sky130A_mr.drc {d}"] == "PASS" for d in ("feol", "beol", "offgrid"))
    assert rows["area (bounding box)"] == "PASS"
    text = "\n".join(L_)
    assert "| sky130_fd_pr__nfet_g5v0d10v5 | 190 | 190 |" in text
    assert "90.00 %, margin 0.01000 mm^2" in text
    assert "FAIL" not in text


@pytest.mark.parametrize("kw, row", [
    ({"drc_magic": 3}, "DRC Magic drc(full)"),
    ({"drc_klayout": {"feol": 0, "beol": 2, "offgrid": 0}}, "DRC KLayout sky130A_mr.drc beol"),
    ({"lvs_pass": False, "lvs_devices": ["x: 189 vs 190"]}, "LVS Magic + netgen (kit setup) + exact device check"),
    ({"structure": ["n-well ring: open"]}, None),
    ({"connectivity": ["net RET: 2 conductor groups"]}, None),
    ({"area_mm2": 0.11}, "area (bounding box)"),
])
def test_signoff_section_each_failure_shows(kw, row):
    L_ = DS.signoff_section(_record(**kw))
    text = "\n".join(L_)
    assert text.count("**FAIL**") == 1, text
    if row:
        assert _rows(L_)[row] == "**FAIL**"
    for v in kw.values():
        if isinstance(v, list):
            assert v[0] in text


def _met2_pair(path: Path, gap_um: float) -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("m2pair")
    li = ly.layer(*L["met2"])
    c.shapes(li).insert(db.Box(0, 0, 10000, 1000))
    g = int(gap_um * 1000)
    c.shapes(li).insert(db.Box(0, 1000 + g, 10000, 2000 + g))
    ly.write(str(path))
    return path


def test_klayout_drc_per_deck_counts_each_deck(tmp_path):
    ok = drc.klayout_drc_per_deck(_met2_pair(tmp_path / "ok.gds", 0.5), "m2pair", tmp_path / "ok", 300)
    bad = drc.klayout_drc_per_deck(_met2_pair(tmp_path / "bad.gds", 0.10), "m2pair", tmp_path / "bad", 300)
    assert ok == {"feol": 0, "beol": 0, "offgrid": 0}, ok
    assert bad["beol"] > 0 and bad["feol"] == 0 and bad["offgrid"] == 0, bad
    assert "m2.2" in (tmp_path / "bad" / "beol" / "klayout_drc_summary.txt").read_text()


# ---- plots ------------------------------------------------------------------------------------

def _cpe(f, ca=10.0, tilt=0.0):
    w = 2 * np.pi * f
    return 1 / (ca * 1e-9 * (1j * w) ** (0.5 + tilt))


def test_plot_helpers_write_files(tmp_path):
    f = np.logspace(2, 6, 60)
    assert P.bode(tmp_path / "b.png", [("0 V", f, _cpe(f)), ("0.7 V", f, _cpe(f, 12))], band=(1e3, 1e5),
                  limits=(-49, -41), ideal=("ideal", f, _cpe(f))).stat().st_size > 5000
    groups = {"0 V": [(f, np.degrees(np.angle(_cpe(f, tilt=t)))) for t in (-0.02, 0, 0.02)]}
    assert P.phase_envelope(tmp_path / "e.png", groups, band=(1e3, 1e5), limits=(-49, -41)).is_file()
    rng = np.random.default_rng(1)
    a = rng.normal(-45, 1, 30)
    assert P.mc_hist(tmp_path / "h1.png", [("phase", a, -45.0)]).is_file()
    assert P.mc_hist(tmp_path / "h2.png", [("phase", {"min": a - 1, "max": a + 1}, -45.0),
                                           ("Ca", a + 60, None)]).is_file()
    assert P.twin(tmp_path / "t.png", [0, 0.5, 0.9], [10, 11, 12], [0, 0.4, 0.6], "VB (V)", "Ca", "PW (V)").is_file()


def test_mc_hist_marks_nominal_and_means(tmp_path, monkeypatch):
    """The histogram draws one vertical line per series mean plus the nominal (and not fewer)."""
    seen = []
    orig = P.save
    monkeypatch.setattr(P, "save", lambda fig, path: (seen.append(fig), orig(fig, path))[1])
    a = np.arange(10.0)
    P.mc_hist(tmp_path / "h.png", [("x", {"min": a, "max": a + 5}, 7.0)])
    ax = seen[0].axes[0]
    xs = sorted(round(ln.get_xdata()[0], 3) for ln in ax.get_lines())
    assert xs == [4.5, 7.0, 9.5]


# ---- no run times in committed datasheets --------------------------------------------------------

RUNTIME = re.compile(r"(?i)\brun ?times?\b|\belapsed\b|\btook\b|\b\d+(\.\d+)? ?(s|sec|seconds|min)\b(?!\^)")


def _runtime_hits(text):
    return [ln for ln in text.splitlines() if RUNTIME.search(ln)]


# datasheets known to carry run times when this test was written (issue 8 asks every block to move
# them to a log under build/): a strict xfail each, so the mark must go when the sheet is fixed
KNOWN_WITH_RUN_TIMES: dict = {}   # clocks fixed: its run times go to build/clocks/runtime.log
SHEETS = sorted(ROOT.glob("blocks/*/datasheet.md"))


def test_there_are_committed_datasheets():
    assert any(p.parent.name == "element" for p in SHEETS)


@pytest.mark.parametrize("md", [pytest.param(p, id=p.parent.name, marks=pytest.mark.xfail(
    strict=True, reason=KNOWN_WITH_RUN_TIMES[p.parent.name])) if p.parent.name in KNOWN_WITH_RUN_TIMES
    else pytest.param(p, id=p.parent.name) for p in SHEETS])
def test_committed_datasheet_holds_no_run_times(md):
    assert _runtime_hits(md.read_text()) == [], md


def test_runtime_pattern_catches_a_planted_time():
    assert _runtime_hits("| corner | 1.0 |\nSimulated in 12.3 s on 8 cores\n")
    assert _runtime_hits("run times: x")
    assert not _runtime_hits("Ca = 10.3 nF/s^0.5, phase -45.1 deg")
