"""Lab 02 connectivity check: the student's netlist against the lab's topology (LVS-style, sizes free).

The lab's element (handout "Connections"):
- gate capacitors (sky130_fd_pr__nfet_g5v0d10v5; terminals d g s b): drain and source on RET, body
  on the p-well net PW (one internal net, name free); gate on IN (Cp) or on a branch gate node gk;
- the bulk current limiter (issue 8): one resistor from the VB pin to PW, body on RET;
- resistors (sky130_fd_pr__res_xhigh_po_0p35 or _1p41; terminals r1 r2 body): body on RET; in series
  chains.  One chain from IN to RET (Rp) and one chain from IN to each gate node gk (R_k);
- exactly four branch gate nodes (N = 4) and at least one gate capacitor on IN (Cp);
- DNW is a pin only (the deep n-well tie): no device terminal on it.
Sizes, the number of segments in a chain and the number of parallel gate devices are free (the
spec rows judge the values).  Internal net names are free.  Every mismatch is reported with the
device and the net.
"""
from __future__ import annotations

from collections import defaultdict

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
RES = ("sky130_fd_pr__res_xhigh_po_0p35", "sky130_fd_pr__res_xhigh_po_1p41")
PINS = ("IN", "RET", "VB", "DNW")
BRANCHES = 4


def check(nl) -> list[str]:
    """Problems (empty = the topology matches).  `nl` is a cpelab.netlist_filter.Netlist."""
    probs: list[str] = []
    pin_of = {p.upper(): p for p in nl.pins}
    IN, RET, VB, DNW = (pin_of.get(p, p) for p in PINS)
    up = lambda n: n.upper()       # xschem keeps case; ngspice does not: compare case-free
    fets, res = [], []
    for d in nl.instances:
        model = d.model.lower()
        if model in (NFET, *RES) and len(d.nodes) >= 3 and len({up(n) for n in d.nodes}) == 1:
            continue      # a dummy (every terminal on one net: no current, no signal), e.g. the layout's
        if model == NFET:
            if len(d.nodes) != 4:
                probs.append(f"{d.name}: a gate capacitor needs 4 terminals (d g s b), has {len(d.nodes)}")
                continue
            fets.append(d)
        elif model in RES:
            if len(d.nodes) != 3:
                probs.append(f"{d.name}: a resistor needs 3 terminals (r1 r2 body), has {len(d.nodes)}")
                continue
            res.append(d)
    bodies = {up(d.nodes[3]) for d in fets}
    body = next(iter(bodies)) if len(bodies) == 1 else None
    if len(bodies) > 1:
        probs.append(f"gate capacitor bodies on {len(bodies)} nets ({', '.join(sorted(bodies))}); the lab's "
                     f"topology puts every body on one p-well net PW behind the limiter")
    lim = [d for d in res if body and {up(d.nodes[0]), up(d.nodes[1])} == {up(VB), body}]
    if body is not None and body not in (up(VB), up(RET), up(IN), up(DNW)) and len(lim) != 1:
        probs.append(f"expected one limiter resistor from VB to the p-well net {body}, found {len(lim)}")
    res = [d for d in res if d not in lim]
    for d in lim:
        if up(d.nodes[2]) != up(RET):
            probs.append(f"{d.name}: limiter body on net {d.nodes[2]}, the lab's topology puts it on RET")
    for d in fets:
        dr, g, s, b = map(up, d.nodes)
        for term, net in (("drain", dr), ("source", s)):
            if net != up(RET):
                probs.append(f"{d.name}: {term} on net {net}, the lab's topology puts it on RET")
        if b in (up(VB), up(RET), up(IN), up(DNW)):
            probs.append(f"{d.name}: body on net {b}, the lab's topology puts every gate capacitor's body on "
                         f"the p-well net PW, reached from VB through the limiter Rlim")
        if g in (up(RET), up(VB), up(DNW)) or (body and g == body):
            probs.append(f"{d.name}: gate on pin {g}; a gate goes to IN (Cp) or to a branch gate node")
    for d in res:
        if up(d.nodes[2]) != up(RET):
            probs.append(f"{d.name}: resistor body on net {d.nodes[2]}, the lab's topology puts it on RET")
        for n in d.nodes[:2]:
            if up(n) in (up(VB), up(DNW)) or (body and up(n) == body):
                probs.append(f"{d.name}: resistor terminal on pin {n}; resistors run IN-RET (Rp) or IN-gk (R_k)")
    for d in nl.instances:
        if any(up(n) == up(DNW) for n in d.nodes):
            if not any(f"{d.name}:" in p for p in probs):
                probs.append(f"{d.name}: a terminal on DNW; DNW is the deep n-well tie, a pin only")
    if probs:
        return probs

    # collapse resistor chains: an internal node touched by exactly two resistor ends and nothing else
    touch = defaultdict(list)              # net -> [(device, terminal index)]
    for d in res:
        for i in (0, 1):
            touch[up(d.nodes[i])].append((d, i))
    gate_nets = defaultdict(list)
    for d in fets:
        gate_nets[up(d.nodes[1])].append(d)
    pins = {up(p) for p in PINS}
    seen = set()
    chains = []                            # (end a, end b, [devices])
    for d in res:
        if d.name in seen:
            continue
        devs, ends = [d], []
        seen.add(d.name)
        for i in (0, 1):
            net, cur = up(d.nodes[i]), d
            while net not in pins and net not in gate_nets and len(touch[net]) == 2:
                nxt = [x for x in touch[net] if x[0] is not cur][0][0]
                if nxt.name in seen:
                    break
                seen.add(nxt.name)
                devs.append(nxt)
                other = up(nxt.nodes[1]) if up(nxt.nodes[0]) == net else up(nxt.nodes[0])
                net, cur = other, nxt
            ends.append(net)
        chains.append((ends[0], ends[1], devs))
    label = lambda ds: ds[0].name + (f" (+{len(ds) - 1} in series)" if len(ds) > 1 else "")
    rp = [c for c in chains if {c[0], c[1]} == {up(IN), up(RET)}]
    if len(rp) != 1:
        probs.append(f"expected one resistor chain from IN to RET (Rp), found {len(rp)}"
                     + (f": {', '.join(label(c[2]) for c in rp)}" if rp else ""))
    branch_nodes = [n for n in gate_nets if n != up(IN)]
    for c in chains:
        a, b, ds = c
        if c in rp:
            continue
        ends = {a, b}
        if up(IN) in ends and (ends - {up(IN)}) <= set(branch_nodes) and len(ends) == 2:
            continue
        bad = [n for n in (a, b) if n != up(IN)]
        probs.append(f"{label(ds)}: resistor chain from net {a} to net {b}; the lab's chains run IN-RET (Rp) "
                     f"or IN to a gate node (R_k)" + (f" (net {bad[0]} has no gate capacitor)" if bad and bad[0]
                                                       not in gate_nets and bad[0] not in pins else ""))
    for n in branch_nodes:
        feed = [c for c in chains if n in (c[0], c[1]) and up(IN) in (c[0], c[1])]
        if not feed:      # several chains IN-gk in parallel are one R_k (the element's R4: 5 segments)
            probs.append(f"gate node {n} (gate of {gate_nets[n][0].name}) is fed by {len(feed)} resistor chains "
                         f"from IN; the lab has one R_k (a series chain, or chains in parallel)")
    if len(branch_nodes) != BRANCHES:
        probs.append(f"expected {BRANCHES} branch gate nodes (C1..C4 each behind its R_k), found "
                     f"{len(branch_nodes)}: {', '.join(sorted(branch_nodes)) or 'none'}")
    if up(IN) not in gate_nets:
        probs.append("no gate capacitor on IN (Cp)")
    return probs


def handout_conditions(text: str) -> list[tuple[str, int]]:
    """The (corner, temperature) pairs a handout lists between its grader-conditions marks."""
    import re
    m = re.search(r"<!-- grader-conditions -->(.*?)<!-- /grader-conditions -->", text, re.S)
    if not m:
        return []
    return sorted((c, int(t)) for c, t in re.findall(r"\b(tt|ss|ff|sf|fs|hh|ll) (-?\d+) C", m.group(1)))
