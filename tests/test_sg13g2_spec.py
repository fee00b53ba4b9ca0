"""The SG13G2 column of the spec table: reasoned, backwards compatible, able to fail."""
import yaml

from cpelab import spec

ELEMENT_ROWS = ("elem_phase", "elem_ca_nominal", "elem_tune_series", "elem_tune_bulk", "elem_bulk_current", "elem_area")


def test_every_element_row_has_a_reasoned_sg13g2_limit():
    rows = spec.load()
    assert spec.check_kit_columns(rows) == []
    assert spec.check_frozen(rows) == []                 # SKY130 limits untouched
    for rid in ELEMENT_ROWS:
        r = rows[rid]
        assert r.limit_sg13g2 and len(r.reason_sg13g2) > 80 and "SG13G2" in r.condition_sg13g2
    # the SKY130 column is what it was; the SG13G2 column is its own
    assert rows["elem_tune_series"].lo == 1.35
    assert rows["elem_tune_series"].for_kit("sg13g2").lo == 1.5
    assert rows["elem_ca_nominal"].hi == 11.8 and rows["elem_ca_nominal"].for_kit("sg13g2").hi == 11.5
    assert rows["amp_gain"].for_kit("sg13g2") is rows["amp_gain"]     # no column: SKY130 limit applies


def test_sg13g2_judge_uses_its_limit():
    r = spec.load()["elem_tune_series"]
    assert r.judge(1.40)[0] and not r.for_kit("sg13g2").judge(1.40)[0]


def test_missing_reason_is_caught(tmp_path):
    data = yaml.safe_load(spec.SPEC.read_text())
    for row in data["rows"]:
        if row["id"] == "elem_phase":
            row["reason_sg13g2"] = ""
    p = tmp_path / "s.yaml"
    p.write_text(yaml.safe_dump(data))
    assert any("needs a written reason" in x for x in spec.check_kit_columns(spec.load(p)))
