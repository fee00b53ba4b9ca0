"""Connectivity through conductors only (issue 8, section 3): every net connected in metal, and
every pin reaching what the cell says it must.

LVS (Magic + netgen) sees a net as connected when its pieces meet through a well, the deep n-well
or the substrate: a guard ring whose metal is cut on both sides of a label, or a tap ring that is
never wired, still matches.  This check extracts the layout twice with klayout.db:

  conductor groups  poly (minus the resistor bodies, 66/13), li1, met1-met5 joined by licon, mcon,
                    via1-via4 only.  Diffusion (diff - poly) and tap (p-tap, n-tap = tap & nsdm)
                    are terminals: only their contact footprints (licon) take part, so two
                    contacts on one tap ring are joined only if li1 or metal joins them.
  nets              the conductor groups joined through the wells as a chip joins them: n-tap ->
                    n-well -> deep n-well; p-tap -> isolated p-well (deep n-well minus n-well) or
                    -> substrate (everything outside deep n-well and n-well).

A net (as LVS sees it) that holds more than one conductor group is connected only through a well
or the substrate: a problem, named by its pin label(s) with the bounding box of every group.

Pin rules (Cell.pins_reach): {pin: (conductor, region)} -- the pin's conductor group must hold a
shape of `conductor` ("ntap", "ptap", "sd", "poly") lying in `region`
("dnwell", "pwell" (isolated), "substrate", "nwell", or None = anywhere).  Every pin, with or
without a rule, must have a label on a conductor and its group must hold a device terminal (tap,
diffusion, poly): a label on a floating island fails.  Two pins on one net fail (a short).

    check(gds, top, pins, pins_reach, layers) -> list of problems ([] = pass)
    analyse(gds, top, layers) -> Connectivity (groups, nets, labels) for reports and tests
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .layers import SKY130

# kit layers this check needs beyond cpelab.signoff.layers.SKY130 (resistor body marker, upper metals)
EXTRA = dict(polyres=(66, 13), m2_pin=(69, 16), via2=(69, 44), met3=(70, 20), m3_lbl=(70, 5),
             m3_pin=(70, 16), via3=(70, 44), met4=(71, 20), m4_lbl=(71, 5), m4_pin=(71, 16),
             via4=(71, 44), met5=(72, 20), m5_lbl=(72, 5), m5_pin=(72, 16), capm=(89, 44))
KIT = {**EXTRA, **SKY130}

# conductor stack: (name, via, upper) -- `via` joins the conductor below with `upper`
METALS = ("li", "met1", "met2", "met3", "met4", "met5")
VIAS = ("mcon", "via1", "via2", "via3", "via4")
# label/pin layers -> the conductor they name
LABELS = {"li_lbl": "li", "li_pin": "li", "m1_lbl": "met1", "m1_pin": "met1", "m2_lbl": "met2",
          "m2_pin": "met2", "m3_lbl": "met3", "m3_pin": "met3", "m4_lbl": "met4", "m4_pin": "met4",
          "m5_lbl": "met5", "m5_pin": "met5", **{m: m for m in METALS}}   # texts on drawing layers too
TERMINALS = ("ptap", "ntap", "sd", "poly")
WIRES = {"poly", *METALS}


@dataclass
class Group:
    gid: int
    bbox: db.DBox
    layers: set                      # conductor names the group holds
    labels: set = field(default_factory=set)
    net: int = -1                    # index of the well-joined net it belongs to


@dataclass
class Connectivity:
    groups: list
    nets: dict                       # net id -> [group ids]
    labels: list                     # (text, conductor, DPoint, group id or None)
    l2n: db.LayoutToNetlist
    regions: dict
    group_net: dict                  # group id -> l2n Net

    def net_name(self, nid: int) -> str:
        names = sorted({t for g in self.nets[nid] for t in self.groups[g].labels})
        return ",".join(names) if names else "(unlabelled)"

    def group_of_pin(self, pin: str) -> list[int]:
        return sorted({g for t, _, _, g in self.labels if t == pin and g is not None})


def _flat(gds: Path, top: str):
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no top cell {top}")
    cell.flatten(-1, True)
    return ly, cell


def analyse(gds: Path, top: str, layers: dict | None = None) -> Connectivity:
    L = {**KIT, **(layers or {})}
    ly, cell = _flat(gds, top)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))

    def raw(name):
        return l2n.make_layer(ly.layer(*L[name]), name + "_raw")

    poly_all, diff, tap = raw("poly"), raw("diff"), raw("tap")
    nsdm, polyres = raw("nsdm"), raw("polyres")
    licon = raw("licon")
    # diffusion and tap are terminals, not wires: only their contact footprints take part, so
    # two contacts on one tap ring are joined only if li1/metal joins them
    R = {
        "poly": poly_all - polyres,
        "sd": (diff - poly_all) & licon,
        "ntap": tap & nsdm & licon,
        "ptap": (tap - nsdm) & licon,
        "licon": licon,
    }
    for m in METALS + VIAS:
        R[m] = raw(m)
    # a MIM capacitor (cap_mim_m3_*): via3 on its top plate (capm) joins capm to met4, not to the
    # bottom plate's met3 underneath; only via3 off capm joins met3 and met4
    capm = raw("capm")
    via3_cap = R["via3"] & capm
    R["via3"] = R["via3"] - capm
    for k in ("poly", "sd", "ntap", "ptap"):
        l2n.register(R[k], k)
    for k in R:
        l2n.connect(R[k])
    for k in ("poly", "sd", "ntap", "ptap"):
        l2n.connect(R[k], R["licon"])
        l2n.connect(R["licon"], R["li"])
    for lo, via, hi in zip(METALS, VIAS, METALS[1:]):
        l2n.connect(R[lo], R[via])
        l2n.connect(R[via], R[hi])
    l2n.connect(capm)
    l2n.connect(capm, via3_cap)
    l2n.connect(via3_cap, R["met4"])
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top) or next(l2n.netlist().each_circuit_top_down())

    # conductor groups
    groups, group_net, index = [], {}, {}
    for net in circ.each_net():
        bb, held = db.Box(), set()
        for k in ("poly", "sd", "ntap", "ptap", "li") + METALS[1:]:
            r = l2n.shapes_of_net(net, R[k], True)
            if not r.is_empty():
                held.add(k)
                bb += r.bbox()
        if not held:
            continue
        g = Group(len(groups), bb.to_dtype(ly.dbu), held)
        index[net.cluster_id] = g.gid
        group_net[g.gid] = net
        groups.append(g)

    # labels
    labels = []
    it_layers = [(k, c) for k, c in LABELS.items() if k in L]
    for k, cond in it_layers:
        li = ly.find_layer(*L[k])
        if li is None:
            continue
        for s in cell.shapes(li).each(db.Shapes.STexts):
            p = s.text.trans.disp
            net = l2n.probe_net(R[cond], db.Point(p.x, p.y))
            gid = index.get(net.cluster_id) if net is not None else None
            labels.append((s.text_string, cond, db.DPoint(p.x * ly.dbu, p.y * ly.dbu), gid))
            if gid is not None:
                groups[gid].labels.add(s.text_string)

    # wells: each merged well polygon joins the groups whose taps touch it
    dnw = db.Region(cell.begin_shapes_rec(ly.layer(*L["dnwell"]))).merged()
    nw = db.Region(cell.begin_shapes_rec(ly.layer(*L["nwell"]))).merged()
    frame = db.Region(cell.bbox().enlarged(1000, 1000))
    wells = {"nwell": (nw + dnw).merged(), "pwell": (dnw - nw).merged(), "substrate": frame - dnw - nw}
    parent = list(range(len(groups)))

    def find(a):
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    tapmap = {"ntap": ("nwell",), "ptap": ("pwell", "substrate")}
    for tname, wnames in tapmap.items():
        taps = {g.gid: l2n.shapes_of_net(group_net[g.gid], R[tname], True)
                for g in groups if tname in g.layers}
        for wname in wnames:
            for poly in wells[wname].each():
                wp = db.Region(poly)
                hit = [gid for gid, t in taps.items() if not t.interacting(wp).is_empty()]
                for gid in hit[1:]:
                    parent[find(gid)] = find(hit[0])
    nets = {}
    for g in groups:
        g.net = find(g.gid)
        nets.setdefault(g.net, []).append(g.gid)
    regions = {"dnwell": dnw, "nwell": nw, "pwell": wells["pwell"], "substrate": wells["substrate"]}
    return Connectivity(groups, nets, labels, l2n, dict(regions, **{f"_{k}": v for k, v in R.items()}),
                        group_net)


def _where(b: db.DBox) -> str:
    return f"({b.left:.1f},{b.bottom:.1f})-({b.right:.1f},{b.top:.1f}) um"


def _has_in(c: Connectivity, gid: int, conductor: str, region: str | None) -> bool:
    shapes = c.l2n.shapes_of_net(c.group_net[gid], c.regions["_" + conductor], True)
    if shapes.is_empty():
        return False
    return True if region is None else not shapes.interacting(c.regions[region]).is_empty()


def problems(c: Connectivity, pins: tuple = (), pins_reach: dict | None = None) -> list[str]:
    out = []
    # 1. every net connected through conductors
    for nid, gids in sorted(c.nets.items()):
        # a group counts when it holds a terminal and a wire (a bare contact on a tap wires nothing)
        gids = [g for g in gids if (c.groups[g].layers & set(TERMINALS) and c.groups[g].layers & WIRES)
                or c.groups[g].labels]
        gids.sort(key=lambda g: (not c.groups[g].labels, g))
        if len(gids) > 1:
            parts = "; ".join(f"group {i + 1} {_where(c.groups[g].bbox)}"
                              f"{' [' + ','.join(sorted(c.groups[g].labels)) + ']' if c.groups[g].labels else ''}"
                              for i, g in enumerate(gids))
            out.append(f"net {c.net_name(nid)}: {len(gids)} conductor groups joined only through "
                       f"well/substrate: {parts}")
    # 2. two pins on one net (joined by conductors or through a well): a short
    for nid, gids in sorted(c.nets.items()):
        on = sorted({t for g in gids for t in c.groups[g].labels} & set(pins))
        if len(on) > 1:
            out.append(f"pins {' and '.join(on)} on one net (short, "
                       f"{'through conductors' if len(gids) == 1 else 'through well/substrate'})")
    # 3. pins: labelled on a conductor, reach a device terminal, reach what the cell says
    for pin in pins:
        gids = c.group_of_pin(pin)
        if not any(t == pin for t, *_ in c.labels):
            out.append(f"pin {pin}: no label on li1/met1-5")
            continue
        if not gids:
            where = [f"({p.x:.2f},{p.y:.2f})" for t, _, p, g in c.labels if t == pin]
            out.append(f"pin {pin}: label at {', '.join(where)} lies on no conductor of its layer")
            continue
        if len(gids) > 1:
            out.append(f"pin {pin}: labels on {len(gids)} separate conductor groups: "
                       + "; ".join(_where(c.groups[g].bbox) for g in gids))
        for g in gids:
            if not c.groups[g].layers & set(TERMINALS):
                out.append(f"pin {pin}: floating island {_where(c.groups[g].bbox)} "
                           f"(reaches no tap, diffusion or poly in metal)")
        rule = (pins_reach or {}).get(pin)
        if rule and not any(_has_in(c, g, rule[0], rule[1]) for g in gids):
            out.append(f"pin {pin}: does not reach {rule[0]}"
                       f"{' in ' + rule[1] if rule[1] else ''} through conductors "
                       f"(its group: {', '.join(_where(c.groups[g].bbox) for g in gids)})")
    return out


def check(gds: Path, top: str, pins: tuple = (), pins_reach: dict | None = None,
          layers: dict | None = None) -> list[str]:
    return problems(analyse(gds, top, layers), pins, pins_reach)
