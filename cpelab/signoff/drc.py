"""DRC: Magic with the full deck (flow/magic/drc.tcl) and the kit's KLayout deck (feol, beol,
offgrid).  Both return the number of errors; the per-rule counts go to a file in the work folder."""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from pathlib import Path

from . import tools
from .tools import FlowError


def magic_drc(gds: Path, top: str, work: Path | None = None, timeout: float = 900,
              kit: str = tools.DEFAULT_KIT) -> int:
    gds = Path(gds).resolve()
    work = Path(work or gds.parent / "drc_magic")
    out = tools.magic("drc.tcl", work, {"CELL": top, "GDS": gds}, timeout, kit=kit)
    m = re.search(r"DRCCOUNT\s+(\d+)", out)
    if not m:
        m2 = re.search(r"Total DRC errors found:\s*(\d+)", out)
        if m2:
            return int(m2.group(1))
        raise FlowError(f"Magic DRC gave no count; see {work}/drc.log")
    return int(m.group(1))


def klayout_drc(gds: Path, top: str, work: Path | None = None, timeout: float = 1800,
                decks: tuple = ("feol", "beol", "offgrid")) -> int:
    gds = Path(gds).resolve()
    work = Path(work or gds.parent / "drc_klayout")
    work.mkdir(parents=True, exist_ok=True)
    rpt = work / "klayout_drc.lyrdb"
    if rpt.exists():
        rpt.unlink()
    tools.run(["klayout", "-b", "-r", str(tools.klayout_deck()), "-rd", f"input={gds}", "-rd", f"report={rpt}",
               "-rd", f"topcell={top}"] + [a for d in decks for a in ("-rd", f"{d}=1")],
              work, timeout, work / "klayout_drc.log")
    if not rpt.is_file():
        raise FlowError(f"KLayout DRC wrote no report; see {work}/klayout_drc.log")
    root = ET.parse(rpt).getroot()
    items = root.find("items")
    n = 0 if items is None else len(items.findall("item"))
    cats = {}
    if items is not None:
        for it in items.findall("item"):
            c = it.findtext("category")
            cats[c] = cats.get(c, 0) + 1
    (work / "klayout_drc_summary.txt").write_text("\n".join(f"{k}: {v}" for k, v in cats.items()) + "\n")
    return n


def klayout_drc_per_deck(gds: Path, top: str, work: Path | None = None, timeout: float = 1800,
                         decks: tuple = ("feol", "beol", "offgrid")) -> dict:
    """The kit deck run once per part (in parallel, one KLayout process each): {deck: errors}."""
    from concurrent.futures import ThreadPoolExecutor
    work = Path(work or Path(gds).resolve().parent / "drc_klayout")
    with ThreadPoolExecutor(len(decks)) as ex:
        futs = {d: ex.submit(klayout_drc, gds, top, work / d, timeout, (d,)) for d in decks}
        return {d: f.result() for d, f in futs.items()}
