"""The ladder's resistors as ONE interdigitated array of res_xhigh_po_0p35 segments (issue 8, section 2).

Plan (`plan(s)`, pure Python, also read by the schematic for the dummies):
  * every ladder resistor is nseg x npar segments of about 20 um (blocks.element.sizing: R1 9,
    R2 4, R3 1, R4 5 in parallel, Rp 19 with today's values), all 0.35 um wide at one pitch;
  * the segments fill NROWS rows of `ncol` slots; each chain resistor (R1, R2, Rp) is spread over
    the rows so that its row centroid is as close as possible to the array's middle, with an odd
    count in every row its chain passes through (a chain enters a row at the bottom and must leave
    it at the top), the parallel units (R4) and single segments (R3) take the free slots nearest
    to the middle row;
  * in each row the segments of all resistors are interleaved (evenly spaced targets, every other
    row mirrored), so segments of every resistor sit side by side over the whole array: they share
    the x and y gradients of sheet resistance (and of temperature) and their ratios follow;
  * a dummy segment at both ends of every row (same device and length as its neighbours, both ends
    and body on RET): the outer active segments see a poly neighbour at the same spacing as the
    inner ones (etch and lithography of the 0.35 um body);  unused slots are dummies too.
Drawing (`draw(...)`): single-segment kit cells (Magic generator, no guard ring) placed at the
generator's own nx pitch (0.83 um), centred on each row's middle line; one psdm and one urpm box
over the whole array (the generator's per-cell boxes would otherwise leave 0.26 um implant gaps);
series joints and terminals in the channels between rows: met1 stubs from the contact heads, met2
tracks (one per net and channel, assigned by interval packing), via1 where a stub meets its track;
terminals leave the array to the left on their track (to the net's met1 trunk), RET to the right
(onto the array ring's met1, strapped to the outer ring by placement.py).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

import klayout.db as db

NROWS = 4
PITCH = 830            # nm, the generator's segment pitch (nx) for res_xhigh_po_0p35
HEAD = 2080            # nm, poly head length at each end (contact region)
PAD = (30, 2135)       # nm, met1 pad of a head, from the poly end inwards
TRACK_W, TRACK_P = 300, 560     # met2 track height and pitch
STUB_W = 140
LAND = (260, 340)      # met1 landing under a via1 (x, y)


@dataclass
class Seg:
    res: str                  # "R1".. "Rp", "D" (dummy)
    l: float                  # um
    row: int = 0
    col: int = 0
    chain: int = 0            # which parallel chain
    idx: int = 0              # index in its chain
    up: bool = True           # current flows bottom -> top (orientation of the series chain)
    nets: tuple = ("", "")    # (bottom net, top net)


@dataclass
class Plan:
    ncol: int
    rows: list = field(default_factory=list)     # rows of Seg, slot order, dummies included

    def segs(self):
        return [g for r in self.rows for g in r]

    def active(self):
        return [g for g in self.segs() if g.res != "D"]

    def dummies(self):
        return [g for g in self.segs() if g.res == "D"]

    def centroids(self) -> dict:
        """{resistor: (dx in pitches, dy in rows)} of its segments from the array's centre."""
        acc = {}
        for g in self.active():
            sx, sy, n = acc.get(g.res, (0.0, 0.0, 0))
            acc[g.res] = (sx + g.col - (self.ncol - 1) / 2, sy + g.row - (len(self.rows) - 1) / 2, n + 1)
        return {k: (sx / n, sy / n) for k, (sx, sy, n) in acc.items()}


def _terminals(name: str) -> tuple[str, str]:
    """(start net, end net) of a ladder resistor's chain (the schematic's order)."""
    return {"Rp": ("IN", "RET")}.get(name, ("IN", "g" + name[1:]))


def _row_split(n: int, nrows: int):
    """Every split of a chain of n segments over consecutive rows, the middle rows odd; best
    (row centroid nearest the middle) first."""
    out = []
    for parts in itertools.product(range(n + 1), repeat=nrows):
        if sum(parts) != n:
            continue
        used = [i for i, p in enumerate(parts) if p]
        if used != list(range(used[0], used[-1] + 1)):
            continue
        if any(parts[i] % 2 == 0 for i in used[1:-1]):
            continue
        cy = sum(i * p for i, p in enumerate(parts)) / n - (nrows - 1) / 2
        out.append((abs(cy), max(parts) - min(parts[i] for i in used), parts))
    out.sort()
    return [p for *_, p in out]


def plan(s, nrows: int = NROWS) -> Plan:
    res = list(s.res)
    chains = [r for r in res if r.npar == 1 and r.nseg > 1]
    loose = [r for r in res if not (r.npar == 1 and r.nseg > 1)]
    total = sum(r.units for r in res)
    ncol = -(-total // nrows)
    # chain resistors: the combination of row splits (best few of each) that fits the rows and
    # leaves the loose segments the least off-centre
    cands = [_row_split(r.nseg, nrows)[:12] for r in chains]
    best = None
    for combo in itertools.product(*cands):
        load = [sum(c[i] for c in combo) for i in range(nrows)]
        if max(load) > ncol:
            continue
        score = sum(abs(sum(i * p for i, p in enumerate(c)) / sum(c) - (nrows - 1) / 2) * sum(c) for c in combo)
        score += 0.1 * (max(load) - min(load))
        if best is None or score < best[0]:
            best = (score, combo, load)
    if best is None:
        raise ValueError(f"resistor array: no row split of {[r.nseg for r in chains]} into {nrows} x {ncol}")
    _, combo, load = best
    content = [dict() for _ in range(nrows)]
    for r, parts in zip(chains, combo):
        for i, p in enumerate(parts):
            if p:
                content[i][r.name] = p
    # loose units (parallel R4 units, single segments): free slots, middle rows first, balanced
    order = sorted(range(nrows), key=lambda i: (abs(i - (nrows - 1) / 2), i))
    for r in sorted(loose, key=lambda r: r.units):
        k = r.units
        # alternate sides of the middle so the centroid stays central
        seq = [i for i in order]
        j = 0
        while k:
            i = seq[j % nrows]
            j += 1
            if load[i] < ncol:
                content[i][r.name] = content[i].get(r.name, 0) + 1
                load[i] += 1
                k -= 1
    lengths = {r.name: r.l for r in res}
    p = Plan(ncol)
    for i in range(nrows):
        items = []
        for name, c in content[i].items():
            for j in range(c):
                items.append(((j + 0.5) * ncol / c - 0.5, -c, name))
        items.sort()
        names = [n for *_, n in items] + ["D"] * (ncol - len(items))
        if len(names) > ncol:
            raise ValueError("resistor array: row overfull")
        # spread unused slots (dummies) to the row ends' inner neighbours: keep them at the ends
        if i % 2:
            names = names[::-1]
        row = []
        for c, n in enumerate(names):
            row.append(Seg(n, lengths.get(n, 0.0), i, c))
        p.rows.append(row)
    # dummy lengths: the longest active neighbour's length in that row (a dummy then covers the
    # whole head-to-head span of its neighbour); end dummies in slots -1 and ncol
    for row in p.rows:
        la = [g.l for g in row if g.res != "D"]
        lmax = max(la)
        for g in row:
            if g.res == "D":
                g.l = lmax
        row.insert(0, Seg("D", lmax, row[0].row, -1))
        row.append(Seg("D", lmax, row[0].row, ncol))
    _chain(p, s)
    return p


def _chain(p: Plan, s):
    """Series order, orientation and nets of every segment."""
    for r in s.res:
        a, b = _terminals(r.name)
        mine = [g for g in p.active() if g.res == r.name]
        if r.npar > 1 or r.nseg == 1:
            for k, g in enumerate(sorted(mine, key=lambda g: (g.row, g.col))):
                g.chain, g.idx, g.up, g.nets = k, 0, True, (a, b)
            continue
        rows = sorted({g.row for g in mine})
        seq = []
        for i, ri in enumerate(rows):
            rs = sorted((g for g in mine if g.row == ri), key=lambda g: g.col, reverse=bool(i % 2))
            seq += rs
        # orientation: the first row's count decides the start side so that every row is left at the top
        first = sum(1 for g in mine if g.row == rows[0])
        up = first % 2 == 1
        nodes = [a] + [f"{r.name.lower()}_{j}" for j in range(1, len(seq))] + [b]
        for j, g in enumerate(seq):
            if j > 0 and g.row != seq[j - 1].row:
                up = True
                if not seq[j - 1].up:
                    raise RuntimeError(f"{r.name}: chain leaves row {seq[j - 1].row} downwards")
            g.idx, g.up = j, up
            g.nets = (nodes[j], nodes[j + 1]) if up else (nodes[j + 1], nodes[j])
            up = not up
    for g in p.dummies():
        g.nets = ("RET", "RET")


def cell_name(l: float) -> str:
    return f"dev_seg_{l:.2f}".replace(".", "p")


def device_specs(p: Plan) -> dict:
    return {cell_name(g.l): ("sky130_fd_pr__res_xhigh_po_0p35", {"w": "0.35", "l": f"{g.l:.2f}", "nx": 1, "guard": 0})
            for g in p.segs()}


def _pack(intervals: list) -> dict:
    """{net: track index}: intervals (net, x0, x1) packed greedily (left edge order)."""
    ends = []      # right end per track
    out = {}
    for net, x0, x1 in sorted(intervals, key=lambda t: (t[1], t[2])):
        for t, e in enumerate(ends):
            if x0 > e + 600:
                ends[t] = x1
                out[net] = t
                break
        else:
            out[net] = len(ends)
            ends.append(x1)
    return out


def draw(cx, p: Plan, cells: dict, x0: int, y0: int, left_x: dict, right_x: int, blocked=()) -> dict:
    """Draw the array; slot -1's poly starts at x0, channel 0 starts at y0.
    left_x: {net: x of the met1 trunk a terminal track must reach} (IN, g1..g4);
    right_x: x (centre) of the met1 on the array ring's right side, where RET tracks end.
    blocked: met2 y spans (y0, y1) that terminal tracks must avoid: they cross the trunk area, where
    the capacitor rows' gate lines end on their trunks; a channel is moved up until its terminal
    tracks fall between those lines.
    Returns {"box", "poly_box", "trunk_y": {net: [y]}, "dummy_heads": [(side, li box)]}."""
    nrows = len(p.rows)
    tot = lambda g: int(round(g.l * 1000)) + 2 * HEAD
    hmax = max(tot(g) for g in p.segs())
    xs = lambda g: x0 + (g.col + 1) * PITCH          # left edge of the segment's poly
    # channel c lies below row c (c = nrows: above the top row); its pins: (net, x, side, seg)
    chan = [[] for _ in range(nrows + 1)]
    for g in p.segs():
        if g.res == "D" and g.col in (-1, p.ncol):
            continue          # end dummies: tied to the ring in li by the caller
        chan[g.row].append((g.nets[0], xs(g) + 175, "bot", g))
        chan[g.row + 1].append((g.nets[1], xs(g) + 175, "top", g))
    tracks, ntr = [], []
    for c in range(nrows + 1):
        nets = {}
        for net, x, _, _ in chan[c]:
            nets.setdefault(net, []).append(x)
        iv = []
        for net, xa in nets.items():
            lo, hi = min(xa) - 400, max(xa) + 400
            if net == "RET":
                hi = 10 ** 9
            elif net in left_x:
                lo = -10 ** 9
            iv.append((net, lo, hi))
        tr = _pack(iv)
        tracks.append(tr)
        ntr.append(max(tr.values()) + 1 if tr else 0)
    chan_h = [800 + n * TRACK_P + 600 for n in ntr]
    base, y = [], y0
    for c in range(nrows + 1):
        nterm = sum(1 for n in tracks[c] if n in left_x)

        def clear(yy):
            for t in range(nterm):
                a = yy + 800 + t * TRACK_P
                if any(a < b1 + 200 and a + TRACK_W > b0 - 200 for b0, b1 in blocked):
                    return False
            return True
        y0c = y
        while not clear(y):
            y += 100
            if y - y0c > 40000:
                raise RuntimeError(f"resistor array: no room for channel {c}'s terminal tracks")
        base.append(y)
        y += chan_h[c] + (hmax if c < nrows else 0)
    top_y = y
    row_y = lambda r: base[r] + chan_h[r]          # bottom of row r's band
    # segments
    dummy_heads, pads = [], {}
    for g in p.segs():
        ox, oy = xs(g), row_y(g.row) + (hmax - tot(g)) // 2 // 5 * 5
        cx.top.insert(db.CellInstArray(cells[cell_name(g.l)].cell_index(), db.Trans(ox, oy)))
        pads[(id(g), "bot")] = db.Box(ox + 50, oy + PAD[0], ox + 300, oy + PAD[1])
        pads[(id(g), "top")] = db.Box(ox + 50, oy + tot(g) - PAD[1], ox + 300, oy + tot(g) - PAD[0])
        if g.res == "D" and g.col in (-1, p.ncol):
            side = "left" if g.col == -1 else "right"
            dummy_heads += [(side, db.Box(ox, oy, ox + 350, oy + 2160)),
                            (side, db.Box(ox, oy + tot(g) - 2160, ox + 350, oy + tot(g)))]
    xl, xr = x0, x0 + (p.ncol + 1) * PITCH + 350       # poly extent
    yb, yt_ = row_y(0), row_y(nrows - 1) + hmax
    # implants over the whole array, as the generator draws them per cell: psdm 0.11 um and urpm
    # 0.46 um beside the poly, 0.11 / 0.2 um beyond its ends (one box: no 0.26 um gaps between cells)
    cx.box("psdm", db.Box(xl - 110, yb - 110, xr + 110, yt_ + 110))
    cx.top.shapes(cx.ly.layer(79, 20)).insert(db.Box(xl - 460, yb - 200, xr + 460, yt_ + 200))
    trunk_y = {}
    for c in range(nrows + 1):
        ty = {net: base[c] + 800 + t * TRACK_P for net, t in tracks[c].items()}
        for net, yt in ty.items():
            xa = [x - 210 if sd == "top" else x + 210 for n, x, sd, _ in chan[c] if n == net]   # stub x
            lo, hi = min(xa) - 75 - 130, max(xa) + 75 + 130
            if net == "RET":
                hi = right_x + 300
                _via(cx, right_x, yt)
            elif net in left_x:
                lo = left_x[net] - 300
                trunk_y.setdefault(net, []).append(yt)
                _via(cx, left_x[net], yt)
            cx.box("met2", db.Box(lo, yt, hi, yt + TRACK_W))
        for net, xm, side, g in chan[c]:
            yt = ty[net]
            pad = pads[(id(g), side)]
            # the stub runs beside the pad's centre line: pads of the row below (side "top") on
            # the left, pads of the row above on the right, so two stubs of one column never meet
            sx = xm - 210 if side == "top" else xm + 210
            if side == "top":
                cx.box("met1", db.Box(min(pad.left, sx - STUB_W // 2), pad.top - 300, max(pad.right, sx + STUB_W // 2), pad.top))
                cx.box("met1", db.Box(sx - STUB_W // 2, pad.top - 300, sx + STUB_W // 2, yt + TRACK_W // 2))
            else:
                cx.box("met1", db.Box(min(pad.left, sx - STUB_W // 2), pad.bottom, max(pad.right, sx + STUB_W // 2), pad.bottom + 300))
                cx.box("met1", db.Box(sx - STUB_W // 2, yt + TRACK_W // 2, sx + STUB_W // 2, pad.bottom + 300))
            _via(cx, sx, yt)
    return {"box": db.Box(xl - 460, y0, xr + 460, top_y), "poly_box": db.Box(xl, yb, xr, yt_),
            "trunk_y": trunk_y, "dummy_heads": dummy_heads}


def _via(cx, x: int, yt: int):
    """via1 at (x, track centre) with its met1 landing (the track is the met2)."""
    yc = yt + TRACK_W // 2
    cx.box("met1", db.Box(x - LAND[0] // 2, yc - LAND[1] // 2, x + LAND[0] // 2, yc + LAND[1] // 2))
    cx.top.shapes(cx.lay["via1"]).insert(db.Box(x - 75, yc - 75, x + 75, yc + 75))
