"""Issue 8, section 3: the sign-off checks that LVS and DRC let through, each shown to fail on a
planted fault.

  connectivity (cpelab.signoff.connect): nets joined through conductors only, pins reaching what
      the cell says, no pin on a floating island.  Proven on a small synthetic layout built here
      (uncut twin passes, a cut metal wire between two taps of one net fails, a label on an island
      fails) and on the element: a DNW label moved onto an island, the guard-ring metal cut on both
      sides of the RET label.  Today's element reference FAILS it (the R1-R4 rings and Rp's RET end
      reach RET only through the substrate): a strict xfail that flips when the redrawn layout (with
      the bulk limiter cell dev_Rlim / the p-well net PW) lands.
  n-well ring (cpelab.signoff.structure "well_ring"): n-well ring over the deep n-well edge, its
      n-tap closed, contacts within 2 um; a gap planted in each of the three fails, on the synthetic
      layout and on the element.
No Magic or netgen run here: klayout.db only, plus the element's reference build (~15 s).
"""
from pathlib import Path

import klayout.db as db
import pytest

from blocks.element.block import FLOW as flow
from blocks.element.block import PINS_REACH, STRUCTURE
from cpelab.signoff import connect, faults, structure
from cpelab.signoff.connect import KIT as L

RING = [r for r in STRUCTURE if r[0] == "well_ring"]


# ------------------------------------------------------------------------------------------------
# synthetic layout: a p-tap pad pair on the substrate (net RET, joined by a met1 wire) and an
# isolated p-well (deep n-well, n-well ring, n-tap ring with contacts and li1, net DNW)
# ------------------------------------------------------------------------------------------------

def _um(x):
    return int(round(x * 1000))


def _box(cell, ly, name, x0, y0, x1, y1):
    cell.shapes(ly.layer(*L[name])).insert(db.Box(_um(x0), _um(y0), _um(x1), _um(y1)))


def _ring(cell, ly, name, x0, y0, x1, y1, w):
    r = db.Region(db.Box(_um(x0), _um(y0), _um(x1), _um(y1))) - \
        db.Region(db.Box(_um(x0 + w), _um(y0 + w), _um(x1 - w), _um(y1 - w)))
    cell.shapes(ly.layer(*L[name])).insert(r)


def _contacts(cell, ly, name, region: db.Region, size=0.17, pitch=0.34):
    bb = region.bbox()
    s, p = _um(size), _um(pitch)
    out = db.Region()
    for x in range(bb.left, bb.right - s + 1, p):
        for y in range(bb.bottom, bb.bottom + 1 if bb.height() < p else bb.top - s + 1, p):
            b = db.Box(x, y, x + s, y + s)
            if (db.Region(b) - region).is_empty():
                out.insert(b)
    cell.shapes(ly.layer(*L[name])).insert(out)


def synth(path: Path, *, cut_wire=False, island=False, nwell_gap=False, ntap_gap=False,
          licon_gap=False) -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("syn")
    # RET: two p-tap pads, each with licon, li1, mcon, met1; a met1 wire between them
    for x0 in (0, 30):
        pad = db.Region(db.Box(_um(x0), 0, _um(x0 + 4), _um(4)))
        for name in ("tap", "psdm", "li", "met1"):
            c.shapes(ly.layer(*L[name])).insert(pad)
        _contacts(c, ly, "licon", pad.sized(-200))
        _contacts(c, ly, "mcon", pad.sized(-200))
    if cut_wire:
        _box(c, ly, "met1", 4, 1, 16, 3)
        _box(c, ly, "met1", 18, 1, 30, 3)
    else:
        _box(c, ly, "met1", 4, 1, 30, 3)
    c.shapes(ly.layer(*L["m1_lbl"])).insert(db.Text("RET", db.Trans(_um(2), _um(2))))
    # DNW: deep n-well 20 x 20 um at (0, 10), n-well ring 1.5 um wide over its edge, n-tap ring inside
    _box(c, ly, "dnwell", 0, 10, 20, 30)
    nw = db.Region(db.Box(_um(-0.5), _um(9.5), _um(20.5), _um(30.5))) - \
        db.Region(db.Box(_um(1.0), _um(11.0), _um(19.0), _um(29.0)))
    tap = db.Region(db.Box(_um(-0.2), _um(9.8), _um(20.2), _um(30.2))) - \
        db.Region(db.Box(_um(0.7), _um(10.7), _um(19.3), _um(29.3)))
    gap = db.Region(db.Box(_um(-1), _um(18), _um(2), _um(21)))     # left side, 3 um
    if nwell_gap:
        nw -= gap
    if ntap_gap:
        tap -= gap
    c.shapes(ly.layer(*L["nwell"])).insert(nw)
    for name in ("tap", "nsdm", "li"):
        c.shapes(ly.layer(*L[name])).insert(tap)
    lic = db.Region()
    tmp = ly.create_cell("tmp")
    _contacts(tmp, ly, "licon", tap.sized(-120))
    lic = db.Region(tmp.shapes(ly.layer(*L["licon"])))
    ly.delete_cell(tmp.cell_index())
    if licon_gap:
        lic -= db.Region(db.Box(_um(-1), _um(16), _um(2), _um(23)))    # 7 um without contacts
    c.shapes(ly.layer(*L["licon"])).insert(lic)
    if island:
        _box(c, ly, "li", -8, 20, -6, 22)
        c.shapes(ly.layer(*L["li_lbl"])).insert(db.Text("DNW", db.Trans(_um(-7), _um(21))))
    else:
        c.shapes(ly.layer(*L["li_lbl"])).insert(db.Text("DNW", db.Trans(_um(0.25), _um(20))))
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


SYN_PINS = ("RET", "DNW")
SYN_REACH = {"DNW": ("ntap", "dnwell"), "RET": ("ptap", "substrate")}


def _syn_conn(gds):
    return connect.check(gds, "syn", SYN_PINS, SYN_REACH)


def _syn_ring(gds):
    return structure.check(gds, "syn", (("well_ring", {"max_gap_um": 2.0}),), L)


def test_synthetic_uncut_passes(tmp_path):
    g = synth(tmp_path / "ok.gds")
    assert _syn_conn(g) == []
    assert _syn_ring(g) == []


def test_synthetic_cut_wire_fails_connectivity(tmp_path):
    probs = _syn_conn(synth(tmp_path / "cut.gds", cut_wire=True))
    assert len(probs) == 1, probs
    assert probs[0].startswith("net RET: 2 conductor groups joined only through well/substrate"), probs
    assert "[RET]" in probs[0] and "group 2 (18.0,0.0)-(34.0,4.0) um" in probs[0], probs


def test_synthetic_label_on_island_fails(tmp_path):
    probs = _syn_conn(synth(tmp_path / "island.gds", island=True))
    assert any(p.startswith("pin DNW: floating island") for p in probs), probs
    assert any(p.startswith("pin DNW: does not reach ntap in dnwell") for p in probs), probs


@pytest.mark.parametrize("gap, words", [("nwell_gap", "dnwell edge not covered by nwell"),
                                         ("ntap_gap", "n-tap (tap&nsdm) on the ring is not closed"),
                                         ("licon_gap", "licon contacts on the n-tap leave a gap > 2.0 um")])
def test_synthetic_ring_gaps_fail(tmp_path, gap, words):
    probs = _syn_ring(synth(tmp_path / f"{gap}.gds", **{gap: True}))
    assert any(words in p for p in probs), probs


def test_pin_rule_is_enforced(tmp_path):
    """A pin that reaches the wrong thing fails its rule: RET told to reach an n-tap."""
    g = synth(tmp_path / "ok.gds")
    probs = connect.check(g, "syn", SYN_PINS, {"RET": ("ntap", None)})
    assert probs == ["pin RET: does not reach ntap through conductors (its group: (0.0,0.0)-(34.0,4.0) um)"]


# ------------------------------------------------------------------------------------------------
# the element
# ------------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def ref_gds():
    return flow.build_layout()


@pytest.fixture(scope="module")
def ref_conn(ref_gds):
    return connect.analyse(ref_gds, flow.TOP)


def _has_limiter(gds) -> bool:
    ly = db.Layout()
    ly.read(str(gds))
    return any(c.name.startswith("dev_Rlim") for c in ly.each_cell())


@pytest.fixture
def until_new_layout(request, ref_gds):
    if not _has_limiter(ref_gds):
        request.node.add_marker(pytest.mark.xfail(
            strict=True, reason="today's element ties the R1-R4 rings and Rp's RET end to RET only "
                                "through the substrate (issue 8); flips when the redrawn layout lands"))


def test_element_reference_connected_in_metal(ref_gds, until_new_layout):
    assert flow.check_connectivity(ref_gds) == []


def test_element_pins_reach_what_the_cell_says(ref_gds):
    """Pin rules and islands hold on today's reference (only the net-in-metal rule fails there)."""
    probs = flow.check_connectivity(ref_gds)
    assert [p for p in probs if p.startswith("pin")] == [], probs
    assert set(PINS_REACH) >= {"DNW"}


def test_element_today_fails_on_ret_through_substrate(ref_gds, ref_conn):
    """What the strict xfail above is about, stated: the RET net holds the labelled guard ring and
    the separate resistor rings (today's layout only)."""
    if _has_limiter(ref_gds):
        pytest.skip("new layout: see test_element_reference_connected_in_metal")
    probs = connect.problems(ref_conn, flow.PINS, PINS_REACH)
    ret = [p for p in probs if p.startswith("net RET:")]
    assert len(ret) == 1 and "conductor groups joined only through well/substrate" in ret[0], probs


@pytest.fixture(scope="module")
def element_faults(ref_gds, tmp_path_factory):
    d = tmp_path_factory.mktemp("signoff_faults")
    fns = faults.for_cell(flow.TOP, faults.CONNECTIVITY + faults.WELL_RING)
    return {k: fn(ref_gds, d / k / f"{flow.TOP}.gds") for k, fn in fns.items()}


def test_element_dnw_island_fails(element_faults):
    probs = flow.check_connectivity(element_faults["dnw_island"])
    assert any(p.startswith("pin DNW: floating island") for p in probs), probs
    assert any(p.startswith("pin DNW: does not reach ntap in dnwell") for p in probs), probs


def test_element_ret_cut_fails(element_faults, ref_conn):
    """Guard-ring metal cut on both sides of the RET label (tap kept): the RET-labelled conductor
    group shrinks to the ~20 um piece between the cuts and the check names it."""
    ref_ret = [g for g in ref_conn.groups if "RET" in g.labels]
    assert ref_ret and ref_ret[0].bbox.width() > 100
    probs = flow.check_connectivity(element_faults["ret_cut"])
    ret = [p for p in probs if p.startswith("net RET:")]
    assert ret, probs
    first = ret[0].split("group 1 ")[1].split(" um")[0]           # "(x0,y0)-(x1,y1)"
    (x0, _), (x1, _) = [tuple(map(float, s.strip("()").split(","))) for s in first.split(")-(")]
    assert x1 - x0 < 25 and "[RET]" in ret[0].split("; group 2")[0], ret


@pytest.mark.parametrize("fault, words", [("nwell_gap", "dnwell edge not covered by nwell"),
                                           ("ntap_gap", "on the ring is not closed around the p-well"),
                                           ("licon_gap", "licon contacts on the n-tap leave a gap")])
def test_element_ring_gaps_fail_structure(element_faults, fault, words):
    probs = flow.check_structure(element_faults[fault])
    assert any(words in p for p in probs), probs


def test_element_ring_rule_declared_and_reference_passes(ref_gds):
    assert RING, "the element declares no well_ring structure rule"
    assert structure.check(ref_gds, flow.TOP, tuple(RING), flow.cell.layers) == []


def test_element_resistor_bodies_are_not_conductors(ref_gds):
    """The resistor bodies (poly under 66/13) are cut out of the poly conductor: with that marker
    mapped to an empty layer, the resistor chains short IN to RET and the check says so."""
    probs = connect.check(ref_gds, flow.TOP, flow.PINS, PINS_REACH, layers={"polyres": (255, 255)})
    assert any(p.startswith("pins IN and RET on one net (short") for p in probs), probs
    assert not any("short" in p for p in flow.check_connectivity(ref_gds))
