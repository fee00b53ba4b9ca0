"""The one bench runner for every block.

A bench is a deck in the block's `tb/` plus a small declaration (`Bench`): its name, the deck, the
parameters it fills in, the points it sweeps inside one condition, the conditions (corner,
temperature) and Monte Carlo seeds it runs at, the files the deck must write, a timeout, the spec
rows it feeds and the function that measures its work folders.  `Bench.jobs()` expands
conditions x seeds x points into `Job`s; `run()` runs any list of jobs in parallel with timeouts and
progress lines; `run_views()` runs the same benches on several netlists of the device under test
(schematic, C-only PEX, R+C PEX) in one batch.

Deck placeholders: `$MODELS` (trimmed model file from cpelab.models, or the full library section
with `full_lib=True`), `$DUT` (the netlist of the block under test), `$TEMP`, and every `$NAME` in the
bench's or the point's parameters (a callable value is called with the DUT netlist path, for a
parameter that depends on the netlist, e.g. a probe on an internal net).  A placeholder left unfilled is an error naming the deck.

Kit hook: a bench of another kit than SKY130 sets `kit=` to an object with `name`,
`model_lines(corner, mm) -> str` (the text that replaces the deck's `.include $MODELS` line: that
kit's library sections for the corner) and `prepare(workdir)` (the kit's per-run set-up, e.g. the
.spiceinit that loads its OSDI models).  With kit=None the trimmed SKY130 files of cpelab.models are
used, as before.

Workers: `workers=` argument, else the environment variable CPELAB_JOBS, else the number of CPUs.

    python -m cpelab.bench element                 # list the element's benches
    python -m cpelab.bench element series --corner ss --temp -40
"""
from __future__ import annotations

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable

from . import models, spice

WORK = spice.BUILD / "bench"


@dataclass
class Job:
    """One simulator run: a deck with its parameters filled, at one corner and temperature."""
    deck: str | Path               # absolute path of the deck template
    tag: str                       # unique work-folder name
    params: dict = field(default_factory=dict)
    corner: str = "tt"
    mm: bool = False
    dut: Path | None = None        # netlist of the device under test ($DUT)
    expect: tuple = ()
    timeout: float = 120
    full_lib: bool = False         # `.lib <combined> <corner>` instead of the trimmed file
    rtc: bool = True
    rnoise: bool = False
    keep: tuple = models.KEEP_FETS  # FET subcircuits the trimmed model file keeps
    label: str = ""                # progress text, e.g. "corners tt 27 C s07"
    bench: str = ""                # the declaration's name
    kit: object | None = None      # kit hook (module text); None: SKY130 through cpelab.models
    model: Path | None = None      # a block's own model file ($MODELS), instead of the trimmed section

    def text(self) -> str:
        src = Path(self.deck)
        if not src.is_file():
            raise spice.SimulationError(f"bench deck not found: {src}")
        t = src.read_text()
        if self.kit is not None:
            if ".include $MODELS" not in t:
                raise spice.SimulationError(f"{src.name}: a kit bench needs the line `.include $MODELS`")
            t = t.replace(".include $MODELS", self.kit.model_lines(self.corner, self.mm).rstrip("\n"))
            mfile = None
        elif self.full_lib:
            t = t.replace(".include $MODELS", f".lib $MODELS {self.corner}{'_mm' if self.mm else ''}")
            mfile = spice.combined_lib()
        elif self.model is not None:
            mfile = Path(self.model)
        else:
            mfile = models.corner_file(self.corner, self.mm, self.rtc, self.rnoise, self.keep)
        if "$DUT" in t:
            if self.dut is None:
                raise spice.SimulationError(f"{src}: $DUT in the deck but no netlist given")
            t = t.replace("$DUT", str(self.dut))
        if mfile is not None:
            t = t.replace("$MODELS", str(mfile))
        # longest names first: $VDDSRC is filled before $VDD can eat its prefix
        for k in sorted(self.params, key=len, reverse=True):
            v = self.params[k]
            if callable(v):                   # a parameter that depends on the netlist under test
                v = v(self.dut)
            t = t.replace(f"${k}", str(v))
        left = re.findall(r"\$[A-Z][A-Z_0-9]*", t.replace("$PDK_ROOT", ""))
        if left:
            raise spice.SimulationError(f"{src.name}: placeholders not filled: {sorted(set(left))}")
        return t

    def kwargs(self, root: Path) -> dict:
        """Arguments of cpelab.spice.run for this job, work folder root/tag."""
        return dict(deck=self.text(), name=f"{Path(self.deck).stem}.spice", workdir=Path(root) / self.tag,
                    timeout=self.timeout, expect=self.expect)


@dataclass
class Bench:
    """Declaration of one bench of a block (see the module text)."""
    name: str
    deck: Path                              # the deck in the block's tb/
    points: tuple = (("", {}),)             # (label, params[, Job field overrides]) per run
    conditions: tuple = (("tt", 27),)       # (corner, temperature in C[, {per-condition params}])
    seeds: tuple = (None,)                  # Monte Carlo seeds ($SEED); None: no seed
    params: dict = field(default_factory=dict)   # fixed parameters of every run
    rows: tuple = ()                        # spec rows this bench feeds
    expect: tuple = ()
    timeout: float = 120
    mm: bool = False                        # mismatch model sections
    keep: tuple = models.KEEP_FETS
    rtc: bool = True                        # res_xhigh_po temperature correction (cpelab.models)
    model: Callable | None = None           # model(corner, mm) -> the block's own model file
    measure: Callable | None = None         # measure(bench, work folders) -> dict
    dut: Callable | None = None             # dut() -> default netlist of the device under test
    doc: str = ""
    kit: object | None = None               # kit hook (module text); None: SKY130

    def with_(self, **kw) -> "Bench":
        return replace(self, **kw)

    def jobs(self, conditions=None, dut: Path | None = None, tag: str = "") -> list[Job]:
        """conditions x seeds x points, in that nesting order (the order `measure` reads them)."""
        if dut is None and self.dut is not None:
            dut = self.dut()
        out = []
        for cond in (self.conditions if conditions is None else conditions):
            # (corner, temp) or (corner, temp, {per-condition parameters}), e.g. supply voltages
            corner, temp = cond[0], cond[1]
            cpar = dict(cond[2]) if len(cond) > 2 else {}
            ptag = "".join(f"_{k}{v:g}" if isinstance(v, (int, float)) else f"_{k}{v}"
                           for k, v in cpar.items()).replace("-", "m")
            for seed in self.seeds:
                for pt in self.points:
                    plabel, p = pt[0], pt[1]
                    over = pt[2] if len(pt) > 2 else {}
                    params = {"TEMP": temp, **self.params, **cpar, **p}
                    stag = ""
                    if seed is not None:
                        params["SEED"] = seed
                        stag = f"_s{seed}"
                    ctag = corner.replace("+", "_")
                    out.append(Job(
                        deck=self.deck, tag=f"{tag}{self.name}_{ctag}_{temp}{ptag}{stag}{'_' if plabel else ''}{plabel}",
                        params=params, corner=corner, mm=self.mm, dut=dut, expect=self.expect,
                        timeout=self.timeout, keep=self.keep, rtc=self.rtc, bench=self.name, kit=self.kit,
                        model=self.model(corner, self.mm) if self.model else None,
                        label=" ".join(x for x in (self.name, corner, f"{temp:g} C", ptag.replace("_", " ").strip(),
                                                   f"seed {seed}" if seed is not None else "", plabel) if x),
                        **over))
        return out

    def run(self, conditions=None, dut=None, tag="", **kw) -> dict:
        """Run and measure (the measure function gets the work folders in `jobs()` order)."""
        js = self.jobs(conditions, dut, tag)
        wds = run(js, **kw)
        return self.measure(self.with_(conditions=tuple(conditions or self.conditions)), wds) \
            if self.measure else {"workdirs": wds}


def _cores() -> int:
    """Cores this process may use (CI pins to two with taskset; os.cpu_count() ignores that)."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:  # not Linux
        return os.cpu_count() or 1


def workers_default(n_jobs: int) -> int:
    env = os.environ.get("CPELAB_JOBS")
    w = int(env) if env and env.isdigit() and int(env) > 0 else _cores()
    return max(1, min(n_jobs, w))


def run(jobs: list[Job], root: Path = WORK, workers: int | None = None, log: Callable | None = None,
        title: str = "", times: dict | None = None) -> list[Path]:
    """Run the jobs in parallel (result order = job order).  A failure raises SimulationError
    naming the bench deck, the DUT netlist and the ngspice log.  `log` gets one progress line per
    finished run: `[12/45] corners tt 27 C s07 ... 3.2 s`.
    `times` (a dict) gets tag -> wall seconds of every run."""
    if not jobs:
        return []
    tags = [j.tag for j in jobs]
    if len(set(tags)) != len(tags):
        dup = sorted({t for t in tags if tags.count(t) > 1})
        raise ValueError(f"two jobs share a work folder: {dup[:3]}")
    kws = [j.kwargs(root) for j in jobs]
    n = len(jobs)

    def one(i):
        t0 = time.time()
        try:
            if jobs[i].kit is not None:
                jobs[i].kit.prepare(Path(kws[i]["workdir"]))
            wd = spice.run(**kws[i])
        except spice.SimulationError as exc:
            raise spice.SimulationError(
                f"bench {Path(jobs[i].deck).name} [{jobs[i].tag}] on netlist {jobs[i].dut}: {exc}") from None
        return i, wd, time.time() - t0

    out: list = [None] * n
    done = 0
    with ThreadPoolExecutor(workers or workers_default(n)) as pool:
        futs = [pool.submit(one, i) for i in range(n)]
        try:
            for f in as_completed(futs):
                i, wd, dt = f.result()
                out[i] = wd
                done += 1
                if times is not None:
                    times[jobs[i].tag] = dt
                if log:
                    log(f"[{done}/{n}] {(title + ' ') if title else ''}{jobs[i].label or jobs[i].tag} ... {dt:.1f} s")
        except BaseException:
            for f in futs:
                f.cancel()
            raise
    return out


def run_views(plan: dict, slow: dict | None = None, root: Path = WORK, log: Callable | None = None,
              workers: int | None = None) -> dict:
    """Benches on several netlists of the DUT (pre/post-layout swap), in one parallel batch.

    plan: {view label: (netlist path, [Bench, ...])}, e.g. {"sch": (sch, benches),
    "pex_c": (pex, benches)}; slow: {view label: per-run timeout} for big extracted netlists.
    Returns {view label: {bench name: measured dict}}."""
    slow = slow or {}
    order, alljobs = [], []
    for label, (dut, benches) in plan.items():
        for b in benches:
            js = b.jobs(dut=dut, tag=f"{label}_")
            for j in js:
                j.timeout = slow.get(label, j.timeout)
                j.label = f"{label} {j.label}"
            order.append((label, b, len(js)))
            alljobs += js
    wds = run(alljobs, root=root, workers=workers, log=log)
    res: dict = {k: {} for k in plan}
    i = 0
    for label, b, n in order:
        res[label][b.name] = b.measure(b, wds[i:i + n]) if b.measure else {"workdirs": wds[i:i + n]}
        i += n
    return res


def main(argv=None) -> int:
    import argparse
    from . import blocks
    ap = argparse.ArgumentParser(description="run one bench of a block")
    ap.add_argument("block")
    ap.add_argument("bench", nargs="?")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    blk = blocks.get(a.block)
    if not a.bench:
        for b in blk.benches.values():
            print(f"{b.name:12s} {b.deck.name:14s} rows {', '.join(b.rows) or '-'}: {b.doc}")
        return 0
    b = blk.benches[a.bench]
    conds = None
    if a.corner or a.temp is not None:
        c0, t0, *rest = b.conditions[0]
        conds = [(a.corner or c0, a.temp if a.temp is not None else t0, *rest)]
    m = b.run(conds, workers=a.jobs, log=lambda s: print(s, flush=True))
    blk.print_bench(b.name, m)
    return 0


if __name__ == "__main__":
    sys.exit(main())
