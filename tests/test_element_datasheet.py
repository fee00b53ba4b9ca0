"""The short-form datasheet runs end to end, judges every element row and fails on a failed row."""
import copy

import pytest

from blocks.element import datasheet as ds


@pytest.fixture(scope="module")
def short(tmp_path_factory):
    out = tmp_path_factory.mktemp("ds")
    # schematic benches only: the layout does not carry the issue-8 bulk limiter yet (a later phase
    # redraws it); the post-layout figures are proven by tests/test_postlayout_*.py
    r = ds.collect(long=False, log=lambda s: None, postlayout=False)
    return r, out


def test_short_form_rows(short):
    r, out = short
    v = {x["id"]: x for x in ds.judge(r)}
    assert set(v) == {"elem_phase", "elem_ca_nominal", "elem_tune_series", "elem_tune_bulk",
                      "elem_bulk_current", "elem_area"}
    for rid in ("elem_phase", "elem_tune_series", "elem_tune_bulk", "elem_bulk_current", "elem_ca_nominal"):
        assert v[rid]["ok"], v[rid]["msg"]
    assert r["mc"]["n"] == 5 and len(set(r["mc"]["ca"])) == 5
    ds.make_plots(r, out / "plots")
    ds.write_md(r, ds.judge(r), out / "datasheet.md", out / "plots")
    text = (out / "datasheet.md").read_text()
    assert "elem_phase" in text and (out / "plots/bode.png").is_file()


def test_failed_row_fails_the_run(short, monkeypatch, tmp_path):
    r, _ = short
    good = copy.deepcopy(r)
    good["area"] = (None, "area judged by the layout flow, not here")
    monkeypatch.setattr(ds, "collect", lambda **kw: copy.deepcopy(good))
    assert ds.main(["--out", str(tmp_path / "good")]) == 0
    bad = copy.deepcopy(good)
    bad["corners"][0]["phmax_s0"] = -38.0         # planted: one condition out of the phase limits
    v = {x["id"]: x for x in ds.judge(bad)}
    assert v["elem_phase"]["ok"] is False and "elem_phase" in v["elem_phase"]["msg"]
    monkeypatch.setattr(ds, "collect", lambda **kw: copy.deepcopy(bad))
    assert ds.main(["--out", str(tmp_path / "bad")]) == 1


def test_failed_signoff_fails_the_run(short, monkeypatch, tmp_path):
    """The datasheet carries the layout's sign-off record; a failed check in it fails the run and
    shows as FAIL in the sign-off section (issue 8, section 4)."""
    r, _ = short
    good = copy.deepcopy(r)
    good["area"] = (None, "area judged by the layout flow, not here")
    good["signoff"] = {"top": "cpe_element", "gds": "cpe_element.gds", "drc_magic": 0,
                       "drc_klayout": {"feol": 0, "beol": 0, "offgrid": 0}, "lvs_pass": True,
                       "lvs_netgen": "match uniquely", "lvs_property_errors": False, "lvs_devices": [],
                       "lvs_counts": {}, "structure_rules": [], "structure": [], "connectivity": [],
                       "pins_reach": {}, "area_mm2": 0.09, "area_limit_mm2": 0.1}
    monkeypatch.setattr(ds, "collect", lambda **kw: copy.deepcopy(good))
    assert ds.main(["--out", str(tmp_path / "good")]) == 0
    assert "## Sign-off" in (tmp_path / "good/datasheet.md").read_text()
    bad = copy.deepcopy(good)
    bad["signoff"]["connectivity"] = ["net RET: 2 conductor groups joined only through well/substrate"]
    monkeypatch.setattr(ds, "collect", lambda **kw: copy.deepcopy(bad))
    assert ds.main(["--out", str(tmp_path / "bad")]) == 1
    assert "net RET: 2 conductor groups" in (tmp_path / "bad/datasheet.md").read_text()
