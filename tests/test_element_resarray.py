"""Issue 8, section 2: the ladder's resistors interdigitated in one array, with dummies at its edges.

Checked on the plan the layout draws (blocks.element.resarray.plan; the drawn array is the same plan,
LVS then proves its wiring):
  - every ladder resistor is res_xhigh_po_0p35 segments of nearly one length (longest / shortest < 1.06; 19.58-20.64 um today), each at
    least RES_SEG_MIN long (its two contact heads are a small, equal share of every segment);
  - interdigitated: every resistor of two or more segments is spread over rows and interleaved with
    the others (no row holds it as one contiguous run of more than two), and its segment centroid is
    within one pitch (x) and half a row (y) of the array's centre;
  - a dummy segment at both ends of every row, tied to RET at both ends.
Planted fault: the same segments stacked per resistor (one contiguous block each, the old column)
fails the interleave and centroid checks.
"""
from blocks.element import resarray
from blocks.element.sizing import RES_SEG_MIN, element_sizing

TOL = (1.0, 0.5)


def problems(p) -> list[str]:
    out = []
    units = {}
    for g in p.active():
        units[g.res] = units.get(g.res, 0) + 1
    for name, (dx, dy) in p.centroids().items():
        if units[name] >= 2 and (abs(dx) > TOL[0] or abs(dy) > TOL[1]):
            out.append(f"{name}: centroid ({dx:.2f}, {dy:.2f}) off the array centre")
    for name, n in units.items():
        if n < 2:
            continue
        rows = {g.row for g in p.active() if g.res == name}
        if n >= 4 and len(rows) < 2:
            out.append(f"{name}: all {n} segments in one row")
        for row in p.rows:
            run = best = 0
            for g in row:
                run = run + 1 if g.res == name else 0
                best = max(best, run)
            if best > 2:
                out.append(f"{name}: {best} segments side by side in row {row[0].row} (not interleaved)")
    for row in p.rows:
        if row[0].res != "D" or row[-1].res != "D":
            out.append(f"row {row[0].row}: no dummy at both ends")
    return out


def test_segments_one_device_one_length():
    s = element_sizing()
    ls = [r.l for r in s.res]
    assert all(r.model == "res_xhigh_po_0p35" for r in s.res)
    assert max(ls) / min(ls) < 1.06, ls
    assert min(ls) >= RES_SEG_MIN
    for r in s.res:          # the drawn value is the ladder's (quantised to the 0.01 um grid)
        assert abs(r.ohms() / r.r_target - 1) < 5e-4, r.name


def test_reference_plan_interdigitated_with_dummies():
    s = element_sizing()
    p = resarray.plan(s)
    assert problems(p) == []
    assert sum(1 for g in p.active()) == sum(r.units for r in s.res)
    assert all(g.nets == ("RET", "RET") for g in p.dummies())
    assert len(p.dummies()) >= 2 * len(p.rows)


def test_chains_are_series_paths():
    """Every series resistor's segments form one path from its start to its end net."""
    s = element_sizing()
    p = resarray.plan(s)
    for r in s.res:
        segs = [g for g in p.active() if g.res == r.name]
        if r.npar > 1:
            assert len(segs) == r.npar and all(set(g.nets) == {"IN", "g4"} for g in segs)
            continue
        deg = {}
        for g in segs:
            for n in g.nets:
                deg[n] = deg.get(n, 0) + 1
        ends = sorted(n for n, d in deg.items() if d == 1)
        assert ends == sorted(resarray._terminals(r.name)), (r.name, ends)
        assert all(d == 2 for n, d in deg.items() if n not in ends)


def test_planted_stacked_resistors_fail():
    p = resarray.plan(element_sizing())
    act = sorted(p.active(), key=lambda g: g.res)
    slots = [g for row in p.rows for g in row[1:-1]]
    names = [g.res for g in act] + ["D"] * (len(slots) - len(act))
    for g, n in zip(slots, names):
        g.res = n
    probs = problems(p)
    assert any("not interleaved" in x for x in probs), probs
    assert any("centroid" in x for x in probs), probs
