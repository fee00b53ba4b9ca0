"""Matching checks on a GDS: is a differential pair laid out common-centroid, with dummies?

LVS cannot see placement: an AABB pair matches the schematic as well as ABBA does.  This check
reads the geometry with klayout.db:

  gates      poly & diff (pfet: inside n-well; nfet: outside), each finger one polygon;
  gate nets  gates joined through poly, licon, li, mcon, met1 ... met4 (poly over a resistor
             marker 66/13 excluded), extracted flat with db.LayoutToNetlist;
  S/D nets   diffusion beside the gates (diff - poly) joined through licon and the metals.

A pair device is a gate net whose total gate area (W x L summed over its fingers) equals the
schematic's W x L of one pair device (within `area_tol`).  Two such gate nets form one pair when
their fingers share a source/drain net (the tail).  For each pair:
  - common centroid: the area-weighted centroids of the two devices' gates coincide within
    `tol_um` (default: the larger of 0.5 um and 1 % of the pair's extent);
  - dummies: beyond each end of the pair's row of fingers (along the row) there is, within
    `dummy_um`, a gate of the same length that belongs to neither device of the pair.

    check(gds, top, device_area_um2, n_pairs, kind="pfet", ...) -> list of problems ([] = pass)
    pairs(gds, top, device_area_um2, kind) -> [(centroid a, centroid b, bbox, problems)] for reports
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .connect import KIT

CHAIN = ("poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")


def _centroid(r: db.Region) -> tuple[float, float]:
    sx = sy = a = 0.0
    for p in r.each():
        ar = p.area()
        c = p.bbox().center()
        sx += c.x * ar
        sy += c.y * ar
        a += ar
    return sx / a, sy / a


def _gate_length(p: db.Polygon) -> int:
    """The shorter side of a finger's gate rectangle (its channel length for the course's fingers)."""
    b = p.bbox()
    return min(b.width(), b.height())


def analyse(gds: Path, top: str, device_area_um2: float, kind: str = "pfet", area_tol: float = 0.01,
            layers: dict | None = None) -> dict:
    """{"devices": [(net id, gate Region, S/D net ids)], "gates": Region of every gate of `kind`,
    "gate_net": {gate polygon bbox: net id}, "dbu": dbu}."""
    L = {**KIT, **(layers or {})}
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no top cell {top}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))

    def raw(name):
        return l2n.make_layer(ly.layer(*L[name]), name)
    poly_all, diff, nwell, polyres = raw("poly"), raw("diff"), raw("nwell"), raw("polyres")
    R = {"poly": poly_all - polyres, "sd": diff - poly_all}
    for k in CHAIN[1:]:
        R[k] = raw(k)
    for k in R:
        l2n.connect(R[k])
    for a, b in zip(CHAIN, CHAIN[1:]):
        l2n.connect(R[a], R[b])
    l2n.connect(R["sd"], R["licon"])
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top) or next(l2n.netlist().each_circuit_top_down())

    gate_all = R["poly"] & diff
    gate_all = (gate_all & nwell) if kind == "pfet" else (gate_all - nwell)
    want = device_area_um2 / ly.dbu ** 2
    per_net, sd_of = [], {}
    for net in circ.each_net():
        sd = l2n.shapes_of_net(net, R["sd"], True)
        if not sd.is_empty():
            sd_of[net.cluster_id] = sd
        g = l2n.shapes_of_net(net, R["poly"], True) & gate_all
        if not g.is_empty():
            per_net.append((net.cluster_id, g))
    devices = []
    for nid, g in per_net:
        if abs(g.area() - want) <= area_tol * want:
            sds = {sid for sid, sd in sd_of.items() if not sd.interacting(g).is_empty()}
            devices.append((nid, g, sds))
    return {"devices": devices, "gates": gate_all, "per_net": per_net, "dbu": ly.dbu, "l2n": l2n, "layout": ly}


def pairs(gds: Path, top: str, device_area_um2: float, kind: str = "pfet", tol_um: float | None = None,
          dummy_um: float = 10.0, area_tol: float = 0.01, layers: dict | None = None):
    """(list of pair reports, list of problems not tied to one pair).  A pair report is a dict:
    centroids (um), offset_um, tol_um, bbox (um), dummies {"low": bool, "high": bool}, axis."""
    a = analyse(gds, top, device_area_um2, kind, area_tol, layers)
    dbu = a["dbu"]
    devs = a["devices"]
    used, out, general = set(), [], []
    for i, (na, ga, sa) in enumerate(devs):
        if i in used:
            continue
        partner = next((j for j in range(i + 1, len(devs)) if j not in used and sa & devs[j][2]), None)
        if partner is None:
            general.append(f"a {kind} of W x L = {device_area_um2:g} um^2 (gate net {na}) shares no source/drain "
                           f"net with another of that size: no pair found for it")
            used.add(i)
            continue
        used |= {i, partner}
        nb, gb = devs[partner][0], devs[partner][1]
        ca, cb = _centroid(ga), _centroid(gb)
        both = ga + gb
        bb = both.bbox()
        extent = max(bb.width(), bb.height()) * dbu
        tol = tol_um if tol_um is not None else max(0.5, 0.01 * extent)
        off = ((ca[0] - cb[0]) ** 2 + (ca[1] - cb[1]) ** 2) ** 0.5 * dbu
        # dummies: along the row's long axis, a gate of the same length within dummy_um beyond each end
        horiz = bb.width() >= bb.height()
        lengths = sorted(_gate_length(p) for p in both.each())
        glen = lengths[len(lengths) // 2]
        others = a["gates"] - both
        d = int(round(dummy_um / dbu))
        found = {}
        for side in ("low", "high"):
            if horiz:
                win = (db.Box(bb.left - d, bb.bottom, bb.left, bb.top) if side == "low"
                       else db.Box(bb.right, bb.bottom, bb.right + d, bb.top))
            else:
                win = (db.Box(bb.left, bb.bottom - d, bb.right, bb.bottom) if side == "low"
                       else db.Box(bb.left, bb.top, bb.right, bb.top + d))
            cand = others.interacting(db.Region(win))
            found[side] = any(abs(_gate_length(p) - glen) <= 0.01 * glen for p in cand.each())
        out.append({"nets": (na, nb), "centroids": ((ca[0] * dbu, ca[1] * dbu), (cb[0] * dbu, cb[1] * dbu)),
                    "offset_um": off, "tol_um": tol, "axis": "x" if horiz else "y",
                    "bbox": (bb.left * dbu, bb.bottom * dbu, bb.right * dbu, bb.top * dbu),
                    "dummies": found, "gate_length_um": glen * dbu})
    return out, general


def check(gds: Path, top: str, device_area_um2: float, n_pairs: int, kind: str = "pfet",
          tol_um: float | None = None, dummy_um: float = 10.0, layers: dict | None = None) -> list[str]:
    """Problems with the `n_pairs` differential pairs of `kind` whose devices have W x L =
    `device_area_um2` each ([] = pass): pair not found, centroids apart, a dummy missing."""
    reps, probs = pairs(gds, top, device_area_um2, kind, tol_um, dummy_um, layers=layers)
    if len(reps) != n_pairs:
        probs.append(f"found {len(reps)} {kind} pair(s) of W x L = {device_area_um2:g} um^2 per device "
                     f"(two gate nets of that total gate area sharing a source/drain net), expected {n_pairs}")
    for k, r in enumerate(reps):
        (xa, ya), (xb, yb) = r["centroids"]
        where = "({:.1f},{:.1f})-({:.1f},{:.1f}) um".format(*r["bbox"])
        if r["offset_um"] > r["tol_um"]:
            probs.append(f"pair at {where} is not common-centroid: the two devices' gate centroids "
                         f"({xa:.2f},{ya:.2f}) and ({xb:.2f},{yb:.2f}) um are {r['offset_um']:.2f} um apart "
                         f"(allowed {r['tol_um']:.2f} um)")
        miss = [s for s, ok in r["dummies"].items() if not ok]
        if miss:
            ends = {"low": "left" if r["axis"] == "x" else "bottom", "high": "right" if r["axis"] == "x" else "top"}
            probs.append(f"pair at {where}: no dummy gate (L = {r['gate_length_um']:.2f} um, neither device of "
                         f"the pair) within {dummy_um:g} um beyond its {' and '.join(ends[s] for s in miss)} end")
    return probs
