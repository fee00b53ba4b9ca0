"""Release 3 post-extraction proofs (C-only PEX, blocks.element.postlayout).

- The unmodified layout's extracted netlist passes every element row of the spec table at tt 27 C,
  hh -40 C and ll 85 C, and its LVS passes.
- Planted fault: the deep n-well removed (cpelab.signoff.faults.drop_dnwell, a transformed COPY of the
  GDS): the p-well (net PW) merges with the substrate, which the guard ring ties to RET.  LVS fails;
  the VB pin stays a pin (the on-chip limiter Rlim now sits between VB and the p-well, issue 8), so
  no pins merge, but every gate capacitor's body is RET: the limiter + 0.9 V on VB cannot move the
  p-well and elem_tune_bulk fails (and the bulk current is 0.9 V / (50 Ohm + Rlim)).
"""
from concurrent.futures import ThreadPoolExecutor

import pytest

from blocks.element import postlayout as post
from blocks.element.block import FAULTS
from blocks.element.block import FLOW as flow
from cpelab.spice import BUILD


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    d = tmp_path_factory.mktemp("postlayout")
    ref = post.layout_gds(d / "ref")
    bad = FAULTS["no_dnwell"](ref, d / "no_dnwell" / "cpe_element.gds")
    sch = flow.schematic_netlist("sizing")
    with ThreadPoolExecutor(4) as ex:
        lv = {k: ex.submit(flow.run_lvs, g, sch, g.parent / "lvs") for k, g in (("ref", ref), ("short", bad))}
        ex_ = {k: ex.submit(post.extract, g, "c") for k, g in (("ref", ref), ("short", bad))}
        lvs = {k: f.result() for k, f in lv.items()}
        ext = {k: f.result() for k, f in ex_.items()}
    meas = post.simulate({k: e.path for k, e in ext.items()}, root=d / "bench")
    area = (flow.bbox_area_mm2(ref), "bounding box")
    verdicts = {k: {v["id"]: v for v in post.judge(meas[k], area)} for k in meas}
    out = BUILD / "element/postlayout/bulk_short_proof.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    lines = []
    for k in meas:
        for c in meas[k]["corners"]:
            lines.append(f"{k} {c['corner']} {c['temp']}: Ca0 {c['ca_s0']:.3f} ratio_series {c['ratio_series']:.3f} "
                         f"ratio_bulk {c['ratio_bulk']:.3f} I_bulk {c['i_bulk_ua']:.2f} uA ph {c['ph_s0']:.2f}")
        b = meas[k]["bulk"]
        lines.append(f"{k} tt 27 bulk sweep: p-well {list(map(lambda x: round(float(x), 3), b['vpw']))}")
        lines += [f"{k} {v['msg']}" for v in verdicts[k].values()]
    lines.append(f"LVS ref {lvs['ref']['pass']} short {lvs['short']['pass']}; merged {ext['short'].merged}")
    out.write_text("\n".join(lines) + "\n")
    return {"lvs": lvs, "ext": ext, "meas": meas, "verdicts": verdicts, "gds": ref}


def test_reference_passes_every_row_after_extraction(runs):
    assert runs["lvs"]["ref"]["pass"]
    assert runs["ext"]["ref"].merged == {}
    v = runs["verdicts"]["ref"]
    assert set(v) == {"elem_phase", "elem_ca_nominal", "elem_tune_series", "elem_tune_bulk",
                      "elem_bulk_current", "elem_area"}
    conds = [(c["corner"], c["temp"]) for c in runs["meas"]["ref"]["corners"]]
    assert conds == list(post.CONDS)
    for rid, x in v.items():
        assert x["ok"] is True, x["msg"]


def test_bulk_short_fails_lvs(runs):
    assert not runs["lvs"]["short"]["pass"]


def test_bulk_short_extracts_pwell_merged_with_ret(runs):
    e = runs["ext"]["short"]
    assert e.merged == {}                       # VB is still a pin: the limiter separates it
    head = [ln for ln in e.raw.read_text().splitlines() if ln.lower().startswith(".subckt")][0].split()
    assert {"RET", "VB"} <= set(head[2:])
    fets = [ln.split() for ln in e.raw.read_text().splitlines() if ln.startswith("X") and "nfet" in ln]
    assert fets and all(f[1] == f[3] == f[4] for f in fets)     # body = source/drain net
    ref = [ln.split() for ln in runs["ext"]["ref"].raw.read_text().splitlines() if ln.startswith("X") and "nfet" in ln]
    ref = [f for f in ref if len(set(f[1:5])) > 1]                  # the dummies have every terminal on PW
    assert ref and all(f[4] != f[1] for f in ref)                   # reference: body on its own net (PW)


def test_bulk_short_fails_bulk_tuning(runs):
    v = runs["verdicts"]["short"]["elem_tune_bulk"]
    assert v["ok"] is False, v["msg"]
    for c in runs["meas"]["short"]["corners"]:
        assert abs(c["ratio_bulk"] - 1.0) < 0.01, c["ratio_bulk"]
    # the unmodified layout does move the p-well
    assert runs["meas"]["ref"]["bulk"]["vpw"][-1] > 0.3


def test_wrapper_refuses_an_unmerged_missing_pin(runs, tmp_path):
    raw = runs["ext"]["ref"].raw
    bad = tmp_path / raw.name
    bad.write_text(raw.read_text().replace(".subckt cpe_element IN RET VB DNW", ".subckt cpe_element IN RET DNW", 1))
    with pytest.raises(flow.FlowError, match="VB"):
        post.wrap_merged(bad, tmp_path / "none.ext")
    assert post.wrap_merged(raw, raw.parent / "cpe_element.ext") is None


def test_area_row_fails_on_a_larger_bounding_box(runs, tmp_path):
    """Planted: one 1x1 um met1 box 60 um right of a COPY of the reference layout; the bounding
    box then exceeds 0.1 mm^2 and elem_area fails (the other rows are unchanged)."""
    import klayout.db as db
    ly = db.Layout(); ly.read(str(runs["gds"]))
    top = ly.cell(flow.TOP)
    bb = top.bbox()
    top.shapes(ly.layer(68, 20)).insert(db.Box(bb.right + 60000, bb.bottom, bb.right + 61000, bb.bottom + 1000))
    big = tmp_path / "cpe_element.gds"
    ly.write(str(big))
    area = flow.bbox_area_mm2(big)
    v = {x["id"]: x for x in post.judge(runs["meas"]["ref"], (area, "planted"))}
    assert area > 0.1 and v["elem_area"]["ok"] is False, v["elem_area"]["msg"]
    assert all(v[k]["ok"] for k in v if k != "elem_area")


def test_datasheet_exits_nonzero_on_a_failed_postlayout_row(runs, monkeypatch, tmp_path):
    """The datasheet generator (pre-layout benches for real, short form) with the post-layout part
    taken from the extracted bulk-short layout exits 1; with the unmodified layout's part, 0."""
    from blocks.element import datasheet as ds
    base = ds.collect(long=False, log=lambda s: None, postlayout=False)

    def post_of(k):
        area = (flow.bbox_area_mm2(runs["gds"]), "bounding box")
        p = {"gds": runs["gds"], "area": area, "lvs": {"pass": True, "lines": []},
             "extracted": {"pex_c": runs["ext"][k]}, "meas": {"pex_c": runs["meas"][k]},
             "verdicts": {"pex_c": list(runs["verdicts"][k].values())}, "times": {}, "conds": list(post.CONDS)}
        p["ok"] = post.ok_of(p)
        return p
    for k, want in (("ref", 0), ("short", 1)):
        r = dict(base, post=post_of(k), area=post_of(k)["area"])
        monkeypatch.setattr(ds, "collect", lambda **kw: r)
        assert ds.main(["--out", str(tmp_path / k)]) == want
    assert "After extraction" in (tmp_path / "short" / "datasheet.md").read_text()
