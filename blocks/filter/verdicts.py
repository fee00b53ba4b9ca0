"""The filter's verdicts: every measured value of each flt_* row with its condition, judged with
cpelab.datasheet.verdict on its lowest and highest value (the datasheet and the post-layout section)."""
from __future__ import annotations

import math

from cpelab import datasheet as DSW
from cpelab import spec

ROWS = ("flt_slope", "flt_cutoff", "flt_tune_series", "flt_tune_bulk", "flt_passband_gain", "flt_supply",
        "flt_elem_phase_hf", "flt_stopband_floor")


def row_values(data: dict) -> dict[str, list[tuple[str, float]]]:
    """Every measured value of each row with its condition label."""
    ac = data["ac"]
    vals = {r: [] for r in ROWS}
    for (c, t) in data["corners"]:
        base, ser, blk = ac[(c, t, 0.0, 0.0)], ac[(c, t, 0.7, 0.0)], ac[(c, t, 0.0, 0.9)]
        lab = f"{c} {t} C"
        for m, cond in ((base, "0 V"), (ser, "series 0.7 V"), (blk, "bulk 0.9 V")):
            vals["flt_slope"].append((f"{lab}, {cond}", m["slope"]))
            vals["flt_passband_gain"].append((f"{lab}, {cond}", m["gain_db"]))
            vals["flt_supply"].append((f"{lab}, {cond}", m["idd_uA"]))
            if "floor_db" in m:
                vals["flt_stopband_floor"].append((f"{lab}, {cond}", m["floor_db"]))
        vals["flt_cutoff"].append((lab, base["fc_rel"] / 1e3))        # phase C: relative cut-off (flt_cutoff)
        vals["flt_tune_series"].append((lab, base["fc_rel"] / ser["fc_rel"]))
        vals["flt_tune_bulk"].append((lab, base["fc_rel"] / blk["fc_rel"]))
    for x in data.get("elem_hf", []):
        lab = f"{x['corner']} {x['temp']} C, {x['case']}"
        vals["flt_elem_phase_hf"] += [(lab, x["ph_min"]), (lab, x["ph_max"])]
    return vals


def verdicts(data: dict) -> list[dict]:
    """cpelab.datasheet verdicts: judged on the lowest and highest value; the note names their conditions."""
    rows = spec.load()
    out = []
    for rid, v in row_values(data).items():
        if not v:
            out.append(DSW.verdict(rows, rid, None, None, [], note="no bench for it in this run"))
            continue
        nums = [x for _, x in v]
        tt = [x for lab, x in v if lab.startswith("tt 27 C")]
        lo, hi = min(v, key=lambda p: p[1]), max(v, key=lambda p: p[1])
        if any(not math.isfinite(x) for x in nums):
            bad = [lab for lab, x in v if not math.isfinite(x)]
            out.append({**DSW.verdict(rows, rid, [0.0], float("nan"), [0.0]), "ok": False, "min": None, "max": None,
                        "msg": f"{rid}: not measurable at {bad[0]} (no -3 dB crossing)"})
            continue
        vd = DSW.verdict(rows, rid, nums, tt[0] if tt else float("nan"), [lo[1], hi[1]],
                         note=f"min at {lo[0]}, max at {hi[0]}")
        vd["msg"] += f" [min at {lo[0]}; max at {hi[0]}]"
        out.append(vd)
    return out
