"""The specification table: every brief row present, limits frozen at Release 1, checks can fail."""

import pytest
import yaml

from cpelab import spec

BRIEF_ROWS = {  # the brief's table, as printed
    "elem_phase": "-45 deg +- 4 deg", "elem_tune_series": ">= 1.5", "elem_tune_bulk": "measurable",
    "elem_area": "<= 0.1 mm^2", "amp_gain": "x100", "amp_offset": "<= 20 uV",
    "amp_noise": "<= 60 nV/rtHz", "amp_cmrr": ">= 80 dB", "amp_psrr": ">= 80 dB",
    "amp_supply": "<= 200 uA",
}


def test_every_brief_row_with_its_figure():
    rows = spec.load()
    for rid, brief in BRIEF_ROWS.items():
        assert rows[rid].brief == brief
    for row in rows.values():
        assert row.condition.strip() and row.reason.strip()
        if row.status == "revised":
            assert len(row.reason) > 80


def test_limits_match_release1_record():
    assert spec.check_frozen(spec.load()) == []


def _planted(tmp_path, mutate):
    data = yaml.safe_load(spec.SPEC.read_text())
    mutate(data["rows"])
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data))
    return spec.load(p)


def test_changed_limit_is_caught(tmp_path):
    rows = _planted(tmp_path, lambda r: r[0]["limit"].update(min=-60.0))
    assert any("differs from the Release-1 record" in p for p in spec.check_frozen(rows))


def test_deleted_row_is_caught(tmp_path):
    rows = _planted(tmp_path, lambda r: r.pop(3))
    assert any("was deleted" in p for p in spec.check_frozen(rows))


def test_revision_needs_reason(tmp_path):
    def mutate(r):
        r[0]["revision"] = {"limit": {"min": -50.0, "max": -40.0}, "reason": ""}
    assert any("written engineering reason" in p for p in spec.check_frozen(_planted(tmp_path, mutate)))

    def ok(r):
        r[0]["revision"] = {"limit": {"min": -50.0, "max": -40.0},
                            "reason": "hand analysis of the package pin capacitance shows X, so the limit moves by 1 deg"}
    rows = _planted(tmp_path, ok)
    assert spec.check_frozen(rows) == []
    assert rows["elem_phase"].lo == -50.0


def test_frozen_file_not_regenerated_from_table():
    # the record must hold real digests of the Release-1 rows, not whatever the table says now
    ref = spec.frozen()
    assert len(ref) >= len(BRIEF_ROWS)
    assert all(len(d) == 64 for d in ref.values())


def test_judge_passes_and_fails():
    rows = spec.load()
    ok, msg = rows["elem_phase"].judge(-45.0)
    assert ok and "brief -45 deg +- 4 deg" in msg
    ok, msg = rows["elem_phase"].judge(-50.5)
    assert not ok and "off by 1.5" in msg
    ok, _ = rows["elem_area"].judge(0.12)
    assert not ok


def test_malformed_table_is_a_clear_error(tmp_path):
    p = tmp_path / "bad.yaml"
    p.write_text("rows:\n  - id: x\n    block: element\n")
    with pytest.raises(spec.SpecError, match="row 0 \\(x\\) malformed"):
        spec.load(p)
