# SG13G2 element layout, drawn with the kit's PCells (library SG13_dev: nmosHV, rppd) in KLayout.
# Run inside KLayout with the kit's set-up (the PCell library is registered by the kit's autorun):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r build_layout.py \
#       -rd sizing=blocks/element_sg13g2/sizing.json -rd out=build/element_sg13g2/layout/cpe_element_sg13g2.gds \
#       [-rd fault=spacing|open]
# Structure (README, "Layout"):
#   isolated p-well: nBuLay under an NWell ring (with an N+ tap ring, pin ISO); inside it rows of
#   sg13_hv_nmos devices (36 um fingers, L = 20 um), a P+ tap strip (VB) below every row and above
#   the last (latch-up rule LU.b: N+ within 20 um of a tap), a Metal1 source/drain bus per row (RET),
#   a poly gate bus with contacts per device (its gate net), Metal2 tracks: VB (left), RET (right),
#   one per device gate going up to Metal3 lanes (IN, g1..g4, RET) over the top row.
#   Above the ring, on substrate: the bent rppd resistors in one strip (even legs, both ends at the
#   bottom), chained by Metal1 jumpers, chain ends taken to the lanes by Metal4; a P+ substrate tap
#   strip above them tied to RET.
#   fault=spacing: the second resistor segment 0.4 um closer to the first (poly 0.1 um, pins 0.14 um apart: DRC must fail);
#   fault=open: leaves out one chain jumper of R1 (LVS must fail);
#   fault=nolabel: leaves out the IN pin label (the post-extraction step must refuse the netlist).
#   fault=nobulay: leaves out the nBuLay (the p-well is no longer isolated: Magic LVS must fail, VB joins the substrate).
import json
import pya

SIZING = globals().get("sizing") or "blocks/element_sg13g2/sizing.json"
OUT = globals().get("out") or "build/element_sg13g2/layout/cpe_element_sg13g2.gds"
FAULT = globals().get("fault") or ""

sz = json.load(open(SIZING))
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("cpe_element_sg13g2")

L = {n: ly.layer(a, b) for n, (a, b) in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1t": (8, 25), "m2": (10, 0),
    "m2t": (10, 25), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "m3": (30, 0), "m3t": (30, 25),
    "nwell": (31, 0), "nbl": (32, 0), "tgo": (44, 0), "via3": (49, 0), "m4": (50, 0)}.items()}


def nm(x):
    return int(round(x * 1000))


def box(layer, x1, y1, x2, y2, cell=top):
    cell.shapes(L[layer]).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(L[layer]).insert(pya.Text(text, pya.Trans(pya.Vector(nm(x), nm(y)))))


def via(kind, x, y, horizontal=False):
    """A square via of `kind` (via1 0.19, via2 0.19, via3 0.19) centred at x, y, with pads."""
    h = 0.095
    box(kind, x - h, y - h, x + h, y + h)
    lo, hi = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4")}[kind]
    ex, ey = (0.3, 0.15) if horizontal else (0.15, 0.3)   # pads 0.3 x 0.6 um: above the minimum areas
    box(lo, x - ex, y - ey, x + ex, y + ey)
    box(hi, x - ex, y - ey, x + ex, y + ey)


def contacts_row(x1, x2, yc, pitch=0.36):
    x = x1
    while x + 0.16 <= x2 + 1e-9:
        box("cont", x, yc - 0.08, x + 0.16, yc + 0.08)
        x += pitch


def shapes_of(cell, layer):
    out = []
    it = cell.begin_shapes_rec(L[layer])
    while not it.at_end():
        if not it.shape().is_text():
            out.append(it.shape().bbox().transformed(it.trans()))
        it.next()
    return out


def pcell(name, params):
    c = ly.create_cell(name, "SG13_dev", params)
    if c is None:
        raise RuntimeError(f"kit PCell {name} not available (is KLAYOUT_PATH the kit's klayout folder?)")
    return c


def um(v):
    return f"{v:.4f}".rstrip("0").rstrip(".") + "u"


# ---------------------------------------------------------------- gate array (isolated p-well)
caps = sz["caps"]
tags = [c["name"][1:] for c in caps]            # "1".."4","p"
gate_net = {t: ("IN" if t == "p" else "g" + t) for t in tags}
insts = []                                      # (tag, ng, w_finger)
for c in caps:
    for ng in c["chunks"]:
        insts.append((c["name"][1:], ng, c["w"]))
insts.sort(key=lambda i: -i[1])

cells = {}
for tag, ng, wf in insts:
    key = (ng, wf)
    if key not in cells:
        cells[key] = pcell("nmosHV", {"w": um(wf * ng), "l": um(caps[0]["l"]), "ng": str(ng)})


def inst_width(ng, wf):
    return cells[(ng, wf)].bbox().width() / 1000.0


ROWCAP = max(i[1] for i in insts)               # fingers per row: the sizing's largest device
GAP = 1.2
rows = []                                       # first-fit decreasing by fingers
for it in insts:
    for r in rows:
        if sum(x[1] for x in r) + it[1] <= ROWCAP + 1e-9:
            r.append(it)
            break
    else:
        rows.append([it])

WMAX = max(c["w"] for c in caps)
PITCH = WMAX + 3.3
row_w = [sum(inst_width(i[1], i[2]) for i in r) + GAP * (len(r) - 1) for r in rows]
XA1 = max(row_w)
XL, XR = -1.5, XA1 + 1.5
RET_X = XR + 0.8                                # RET Metal2 track centre
VB_X = XL + 0.3                                 # VB Metal2 track centre
NR = len(rows)
YTOP = NR * PITCH                               # bottom of the top tap strip

gate_vias = []                                  # (net, x, y)
track = 0
for r, row in enumerate(rows):
    y0 = r * PITCH
    x = 0.0
    for tag, ng, wf in row:
        c = cells[(ng, wf)]
        dx, dy = x + 0.27, y0 + 2.0             # PCell origin: activ at (0,0)..; bbox starts at -0.27
        top.insert(pya.CellInstArray(c.cell_index(), pya.Trans(pya.Vector(nm(dx), nm(dy)))))
        # source/drain Metal1 strips down to the row's RET bus
        for b in shapes_of(c, "m1"):
            box("m1", dx + b.left / 1000, y0 + 1.0, dx + b.right / 1000, dy + 0.3)
        polys = sorted(shapes_of(c, "poly"), key=lambda b: b.left)
        px1, px2 = dx + polys[0].left / 1000, dx + polys[-1].right / 1000
        yb = dy + wf + 0.1                      # gate poly bus over the finger ends
        box("poly", px1, yb, px2, yb + 0.6)
        for p in polys:
            contacts_row(dx + p.left / 1000 + 0.2, dx + p.right / 1000 - 0.2, yb + 0.3)
        box("m1", px1, yb + 0.15, px2, yb + 0.45)
        tx = x + 1.5 + 0.8 * track
        if tx > x + inst_width(ng, wf) - 1.0:
            raise RuntimeError("gate track does not fit over its device")
        gate_vias.append((gate_net[tag], tx, yb + 0.3))
        track += 1
        x += inst_width(ng, wf) + GAP
    # RET bus of the row, out to the RET track
    box("m1", 0.0, y0 + 1.0, RET_X + 0.2, y0 + 1.5)
    via("via1", RET_X, y0 + 1.25)

# tap strips (VB) below every row and above the last
for r in range(NR + 1):
    y0 = r * PITCH
    box("activ", XL, y0, XR, y0 + 0.6)
    box("psd", XL - 0.1, y0 - 0.1, XR + 0.1, y0 + 0.7)
    contacts_row(XL + 0.1, XR - 0.1, y0 + 0.3)
    box("m1", XL, y0 + 0.15, XR, y0 + 0.45)
    via("via1", VB_X, y0 + 0.3)
box("m2", VB_X - 0.2, 0.0, VB_X + 0.2, YTOP + 0.6)
label("m2t", "VB", VB_X, YTOP / 2)

# isolation: NWell ring with N+ tap ring over nBuLay
I = (XL - 0.8, -0.9, RET_X + 1.0, YTOP + 1.5)
RW = 1.6
O = (I[0] - RW, I[1] - RW, I[2] + RW, I[3] + RW)
for (a, b, c_, d) in [(O[0], O[1], O[2], I[1]), (O[0], I[3], O[2], O[3]),
                      (O[0], I[1], I[0], I[3]), (I[2], I[1], O[2], I[3])]:
    box("nwell", a, b, c_, d)
if FAULT != "nobulay":
    box("nbl", O[0], O[1], O[2], O[3])
# the kit's isolbox recognition (marker + text): the LVS deck extracts the isolation as an isolbox
# device (S = isolated p-well, I = nBuLay/NWell, Bn = substrate), so ISO is a real terminal.  The
# marker only touches the ring (over devices it would turn their junctions into antenna diodes);
# the deck takes the whole nBuLay polygon it touches as the device (area and perimeter).
top.shapes(ly.layer(99, 31)).insert(pya.Box(nm(O[0]), nm(O[1]), nm(O[0] + RW), nm(O[1] + RW)))
top.shapes(ly.layer(63, 0)).insert(pya.Text("isolbox", pya.Trans(pya.Vector(nm(O[0] + 0.8), nm(O[1] + 0.8)))))
m = RW / 2
tap_ring = [(O[0] + 0.55, O[1] + 0.55, O[2] - 0.55, O[1] + 1.05), (O[0] + 0.55, O[3] - 1.05, O[2] - 0.55, O[3] - 0.55),
            (O[0] + 0.55, O[1] + 0.55, O[0] + 1.05, O[3] - 0.55), (O[2] - 1.05, O[1] + 0.55, O[2] - 0.55, O[3] - 0.55)]
for (a, b, c_, d) in tap_ring:
    box("activ", a, b, c_, d)
    box("m1", a + 0.0, b + 0.0, c_, d)
    if d - b < c_ - a:
        contacts_row(a + 0.2, c_ - 0.2, (b + d) / 2)
    else:
        y = b + 1.0                             # clear of the horizontal rows at the corners
        while y + 0.16 <= d - 1.0:
            box("cont", (a + c_) / 2 - 0.08, y, (a + c_) / 2 + 0.08, y + 0.16)
            y += 0.36
label("m1t", "ISO", (O[0] + O[2]) / 2, O[1] + 0.8)
box("tgo", I[0] + 0.3, I[1] + 0.3, I[2] - 0.3, I[3] - 0.3)

# Metal3 lanes over the top row: one per net
nets = ["IN"] + ["g" + t for t in tags if t != "p"] + ["RET"]
lane_y = {n: YTOP - 2.0 - 1.0 * i for i, n in enumerate(nets)}
lane_x = {n: [] for n in nets}
for net, x, y in gate_vias:
    via("via1", x, y, horizontal=True)          # along the gate bus: clear of the source/drain strips
    ly_ = lane_y[net]
    box("m2", x - 0.15, min(y, ly_), x + 0.15, max(y, ly_))
    via("via2", x, ly_)
    lane_x[net].append(x)
box("m2", RET_X - 0.2, 0.0, RET_X + 0.2, lane_y["RET"] + 0.2)
via("via2", RET_X, lane_y["RET"])
lane_x["RET"].append(RET_X)
label("m2t", "RET", RET_X, YTOP / 3)

# ---------------------------------------------------------------- resistor strip (substrate)
ress = sz["res"]
order = [r for r in ress if r["name"] == "Rp"] + [r for r in ress if r["name"] != "Rp"]
RY = O[3] + 3.0 + 0.45                           # pins at RY-0.43..RY-0.13, legs from RY up
x = O[0] + 0.5
rcells = {}
placed = []                                     # (cell, x origin) of every resistor, left to right
res_top = RY
RGAP = 0.1                                      # between resistor bounding boxes (pitch 1.0 um for W = 0.5 um)
for r in order:
    key = (r["l"], r["legs"])
    if key not in rcells:
        rcells[key] = pcell("rppd", {"w": um(r["w"]), "l": um(r["l"]), "b": str(r["legs"] - 1)})
    c = rcells[key]
    bb = c.bbox()
    pins = shapes_of(c, "m1")
    straight = r["legs"] == 1
    if straight:                                # pins at the bottom and the top end
        pins.sort(key=lambda b: b.center().y)
    else:                                       # even legs: both pins at the bottom
        pins.sort(key=lambda b: b.left)
    prev_end = None
    ends = []
    this_chain = []
    for j in range(r["ninst"]):
        ox = x - bb.left / 1000
        this_chain.append((c, ox))
        top.insert(pya.CellInstArray(c.cell_index(), pya.Trans(pya.Vector(nm(ox), nm(RY)))))
        pa = (ox + pins[0].center().x / 1000, RY + pins[0].center().y / 1000)
        pb = (ox + pins[-1].center().x / 1000, RY + pins[-1].center().y / 1000)
        # straight segments alternate: even ones run bottom -> top, odd ones top -> bottom
        p_start, p_end = (pb, pa) if straight and j % 2 else (pa, pb)
        if prev_end is not None and not (FAULT == "open" and r["name"] == "R1" and j == 1):
            box("m1", prev_end[0] - 0.2, prev_end[1] - 0.15, p_start[0] + 0.2, p_start[1] + 0.15)
        if j == 0:
            ends.append(p_start)
        prev_end = p_end
        res_top = max(res_top, RY + bb.top / 1000)
        x += bb.width() / 1000 + RGAP
        if FAULT == "spacing" and len(placed) + len(this_chain) == 1:
            x -= 0.4                            # second segment 0.4 um closer: poly and pin spacing cut
    ends.append(prev_end)
    placed.extend(this_chain)
    net_end = "RET" if r["name"] == "Rp" else "g" + r["name"][1:]
    for (px, py), net in zip(ends, ("IN", net_end)):
        via("via1", px, py)
        via("via2", px, py)
        via("via3", px, py)
        box("m4", px - 0.15, lane_y[net], px + 0.15, py)
        via("via3", px, lane_y[net])
        lane_x[net].append(px)
# one implant/block region for the strip: pSD and EXTBlock as one rectangle over every resistor's
# extent (their outlines step at the heads, so gap fills would leave notches), SalBlock filled
# between neighbours over the body range both share (it must stay off the contacted heads)
for a, b in ((14, 0), (111, 0)):
    li = ly.layer(a, b)
    ext = pya.Box()
    for c1, x1 in placed:
        ext += c1.bbox_per_layer(li).moved(pya.Vector(nm(x1), nm(RY)))
    top.shapes(li).insert(ext)
li = ly.layer(28, 0)
for (c1, x1), (c2, x2) in zip(placed, placed[1:]):
    b1, b2 = c1.bbox_per_layer(li), c2.bbox_per_layer(li)
    ya, yb = max(b1.bottom, b2.bottom), min(b1.top, b2.top)
    xa, xb = nm(x1) + b1.right, nm(x2) + b2.left
    if xb > xa and yb > ya:
        top.shapes(li).insert(pya.Box(xa, nm(RY) + ya, xb, nm(RY) + yb))
if x > O[2] + 20:
    print(f"warning: resistor strip ({x:.1f} um) wider than the array ({O[2]:.1f} um)")

for n in nets:
    xs = lane_x[n]
    box("m3", min(xs) - 0.2, lane_y[n] - 0.2, max(xs) + 0.2, lane_y[n] + 0.2)
if FAULT != "nolabel":
    label("m3t", "IN", lane_x["IN"][0], lane_y["IN"])

# substrate tap strip above the resistors, tied to the RET track
TY = res_top + 1.5
XS2 = max(O[2], x)
box("activ", O[0], TY, XS2, TY + 0.6)
box("psd", O[0] - 0.1, TY - 0.1, XS2 + 0.1, TY + 0.7)
contacts_row(O[0] + 0.1, XS2 - 0.1, TY + 0.3)
box("m1", O[0], TY + 0.15, XS2, TY + 0.45)
via("via1", RET_X, TY + 0.3)
box("m2", RET_X - 0.2, lane_y["RET"], RET_X + 0.2, TY + 0.3)

top.flatten(-1, True)
import os
os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
ly.write(OUT)
bb = top.bbox()
info = {"iso_w_um": round(O[2] - O[0], 3), "iso_l_um": round(O[3] - O[1], 3),
        "bbox_w_um": bb.width() / 1000, "bbox_h_um": bb.height() / 1000,
        "area_mm2": bb.width() * bb.height() / 1e12, "rows": NR}
json.dump(info, open(os.path.splitext(OUT)[0] + ".json", "w"), indent=1)
print(f"wrote {OUT}: {bb.width()/1000:.2f} x {bb.height()/1000:.2f} um = {bb.width()*bb.height()/1e12:.5f} mm^2, rows {NR}")
