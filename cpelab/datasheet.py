"""The datasheet writer for every block.

A block judges its figures against the spec table with `verdict()` (one row id, the measured
values, the typical value, the worst-side values that decide the verdict) and hands the writer a
list of sections (markdown lines: tables, free text) and a plots folder.  The writer puts the
spec-verdict table first, then the sections, then the plots, and writes `datasheet.md`.  Run times
go to a log beside the build output (`runtime_log`), never into the committed datasheet (issue 8).

    v = [verdict(rows, "elem_phase", values, typ, [min(values), max(values)], note), ...]
    write(out_dir / "datasheet.md", title, intro, v, sections, plots_dir)
    print_verdicts(v)                    # PASS/FAIL lines, `----` for a row not measured here
    failed(v)                            # True if any row failed
"""
from __future__ import annotations

import json
import time
from pathlib import Path


def verdict(rows: dict, rid: str, values, typ, worst_sides, note: str = "") -> dict:
    """Judge row `rid` on the worst-side values; min/typ/max of `values` for the table.
    values=None: the figure was not measured here (note says why); the row neither passes nor fails."""
    row = rows[rid]
    if values is None:
        return {"id": rid, "row": row, "min": None, "typ": None, "max": None, "ok": None,
                "msg": f"{rid}: not measured here ({note})", "note": note}
    results = [row.judge(v) for v in worst_sides]
    ok = all(x[0] for x in results)
    msg = next((m for o, m in results if not o), results[0][1])
    return {"id": rid, "row": row, "min": min(values), "typ": typ, "max": max(values),
            "ok": ok, "msg": msg, "note": note}


def result_text(v: dict) -> str:
    return "not measured" if v["ok"] is None else ("PASS" if v["ok"] else "**FAIL**")


def tag(v: dict) -> str:
    return "----" if v["ok"] is None else ("PASS" if v["ok"] else "FAIL")


def fmt(x, f="{:.3f}") -> str:
    return "n/a" if x is None else f.format(x)


def verdict_table(verdicts: list[dict], heading: str, typ_label: str = "typ") -> list[str]:
    L = [f"## {heading}", "",
         f"| row | brief | limit | min | {typ_label} | max | result |", "|---|---|---|---|---|---|---|"]
    for v in verdicts:
        row = v["row"]
        L.append(f"| {v['id']} | {row.brief} | {row.limit_text()} | {fmt(v['min'])} | {fmt(v['typ'])} | "
                 f"{fmt(v['max'])} | {result_text(v)} |")
    L += ["", "Messages:", ""] + [f"- {v['msg']}" for v in verdicts]
    return L


def signoff_section(rec: dict, heading: str = "Sign-off") -> list[str]:
    """Markdown of a sign-off record (cpelab.signoff.Flow.record): DRC per deck, LVS with device
    counts per model, structure rules, connectivity, area and its margin.  Every figure is what the
    flow measured on this run's layout; nothing here is typed in."""
    ok = lambda b: "PASS" if b else "**FAIL**"                                       # noqa: E731
    dk = rec["drc_klayout"]
    L = [f"## {heading}", "", f"Layout `{rec['gds']}` (top cell {rec['top']}), checked by `cpelab.signoff`.", "",
         "| check | result | errors / detail |", "|---|---|---|",
         f"| DRC Magic drc(full) | {ok(rec['drc_magic'] == 0)} | {rec['drc_magic']} |"]
    for deck, n in dk.items():
        L.append(f"| DRC KLayout sky130A_mr.drc {deck} | {ok(n == 0)} | {n} |")
    L.append(f"| LVS Magic + netgen (kit setup) + exact device check | {ok(rec['lvs_pass'])} | netgen: "
             f"{rec['lvs_netgen']}, property errors: {'yes' if rec['lvs_property_errors'] else 'none'}; "
             f"device differences: {'; '.join(rec['lvs_devices']) or 'none'} |")
    L.append(f"| structure rules ({', '.join(rec['structure_rules']) or 'none'}) | {ok(not rec['structure'])} | "
             f"{'; '.join(rec['structure']) or 'all hold'} |")
    reach = ", ".join(f"{p} -> {c}{' in ' + r if r else ''}" for p, (c, r) in rec["pins_reach"].items())
    if rec["connectivity"] is None:
        L.append("| connectivity through conductors only | not run | no layer map for this kit in "
                 "cpelab.signoff.connect |")
    else:
        L.append(f"| connectivity through conductors only (pins: {reach or 'islands only'}) | "
                 f"{ok(not rec['connectivity'])} | {'<br>'.join(rec['connectivity']) or 'every net in metal'} |")
    for name, probs in rec.get("extra", {}).items():
        L.append(f"| {name} | {ok(not probs)} | {'<br>'.join(probs) or 'holds'} |")
    a, lim = rec["area_mm2"], rec.get("area_limit_mm2")
    if lim:
        L.append(f"| area (bounding box) | {ok(a <= lim)} | {a:.5f} mm^2 of {lim:g} mm^2 "
                 f"({100 * a / lim:.2f} %, margin {lim - a:.5f} mm^2) |")
    else:
        L.append(f"| area (bounding box) | - | {a:.5f} mm^2 (no limit given) |")
    L += ["", "Device counts per model (fingers x m):", "", "| model | layout | schematic |", "|---|---|---|"]
    L += [f"| {m} | {c['layout']} | {c['schematic']} |" for m, c in rec["lvs_counts"].items()]
    return L


def print_verdicts(verdicts: list[dict], prefix: str = "") -> None:
    for v in verdicts:
        print(f"{tag(v)}  {prefix}{v['msg']}")


def failed(verdicts: list[dict]) -> bool:
    return any(v["ok"] is False for v in verdicts)


def plot_ref(p: Path, md: Path) -> str:
    """Link to a plot: relative when the plot lies beside the datasheet (committed form)."""
    p = Path(p)
    try:
        return str(p.relative_to(md.parent))
    except ValueError:
        return str(p)


def write(md: Path, title: str, intro: list[str], verdicts: list[dict], verdict_heading: str,
          sections: list[list[str]], plots: Path | None = None, typ_label: str = "typ") -> Path:
    """datasheet.md = title, intro, spec-verdict table, sections, plots (sorted by name)."""
    md = Path(md)
    L = [f"# {title}", ""] + list(intro) + verdict_table(verdicts, verdict_heading, typ_label)
    for s in sections:
        L += [""] + list(s)
    if plots is not None:
        L += ["", "## Plots", ""]
        for p in sorted(Path(plots).glob("*.png")):
            L.append(f"![{p.stem}]({plot_ref(p, md)})")
    md.parent.mkdir(parents=True, exist_ok=True)
    md.write_text("\n".join(L) + "\n")
    return md


def runtime_log(path: Path, block: str, form: str, times: dict) -> Path:
    """Append one JSON line of run times (s) to a log under build/ (not committed)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("a") as f:
        f.write(json.dumps({"when": time.strftime("%Y-%m-%dT%H:%M:%SZ", time.gmtime()), "block": block,
                            "form": form, "times_s": {k: round(v, 1) for k, v in times.items()}}) + "\n")
    return path
