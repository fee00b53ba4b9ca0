"""The element's spec verdicts: every element row of spec/spec.yaml judged on one set of measured
figures (pre-layout or one extracted netlist), with cpelab.datasheet.verdict."""
from __future__ import annotations

from cpelab import spec
from cpelab.datasheet import verdict


def judge(r: dict) -> list[dict]:
    rows = spec.load()
    # judged: the corners the spec rows name (the library's sections); cross corners are extra
    cs = [c for c in r["corners"] if "+" not in c["corner"]]
    tt = next(c for c in cs if c["corner"] == "tt" and c["temp"] == 27)
    # every in-band phase extreme of every condition, so min/max show the real range
    ph = [c[f"{e}_{s}"] for c in cs for e in ("phmin", "phmax") for s in ("s0", "s07")]
    ca0 = [c["ca_s0"] for c in cs]
    out = []

    def add(rid, values, typ, worst_sides, note=""):
        out.append(verdict(rows, rid, values, typ, worst_sides, note))

    add("elem_phase", ph, tt["ph_s0"], [min(ph), max(ph)],
        f"in-band phase range over {len(cs)} corner/temperature conditions x series bias 0 and 0.7 V "
        "(typ: the tt 27 C phase farthest from -45 deg)")
    add("elem_ca_nominal", ca0, tt["ca_s0"], [min(ca0), max(ca0)], "0 V series and bulk bias")
    rs = [c["ratio_series"] for c in cs]
    add("elem_tune_series", rs, tt["ratio_series"], [min(rs)], "Ca(0.7 V)/Ca(0 V)")
    rb = [c["ratio_bulk"] for c in cs]
    add("elem_tune_bulk", rb, tt["ratio_bulk"], [min(rb)], "Ca(VB pin 0.9 V from 50 Ohm)/Ca(0 V)")
    ib = [c["i_bulk_ua"] for c in cs]
    add("elem_bulk_current", ib, tt["i_bulk_ua"], [max(ib)], "0.9 V on the VB pin from 50 Ohm (limiter in the block)")
    area, src = r["area"]
    if area is None:
        add("elem_area", None, None, None, src)
    else:
        add("elem_area", [area], area, [area], src)
    return out
