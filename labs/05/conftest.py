"""Lab 05 grader set-up (the amplifier's layout): the shared layout-lab fixtures (cpelab.layout_lab:
submission, sandboxed build, GDS pre-checks, DRC/LVS once per session) with the amplifier's flow,
its LVS (dummies set aside, any number of them) and the post-extraction benches."""
import fcntl
import shutil
from pathlib import Path

import pytest

from blocks.amplifier import postlayout as pl
from blocks.amplifier import signoff as so
from cpelab.grading import check_logs, fresh_dir
from cpelab.layout_lab import install, selected_params
from cpelab.signoff import lvs
from cpelab.spice import BUILD, ROOT

FLOW = so.FLOW
ROWS = ("amp_gain_post", "amp_offset_post", "amp_supply_post")
# the CI form of the amplifier's post-layout rows (blocks.amplifier.postlayout.SHORT): tt 27 C 3.3 V,
# offset Monte Carlo over seeds 1-4, the constant-value stand-in of res_xhigh_po
FORM = pl.SHORT


def run_lvs(gds, sch, work, timeout=900, exact=False):
    """Magic extraction + netgen (kit setup) against the schematic, after setting aside the dummies:
    devices whose every terminal is on AVDD or AVSS (blocks.amplifier.signoff.strip_dummies).  A
    student may draw any number of dummies; a schematic device shorted that way is then missing
    from the layout and LVS fails on it.  exact=False: fingers and halves are free, the totals of
    W x m (FETs) and L (resistors) per model and L must equal the schematic's."""
    lay_sp = lvs.extract(Path(gds).resolve(), FLOW.TOP, Path(work), timeout, FLOW.cell.kit)
    clean, removed = so.strip_dummies(lay_sp, FLOW.TOP, None)
    r = lvs.netgen_lvs(clean, Path(sch).resolve(), FLOW.TOP, Path(work), tuple(FLOW.cell.devices), timeout,
                       exact, FLOW.cell.kit)
    r["dummies"] = removed
    return r


class LabFlow:
    """The amplifier's flow with the lab's LVS (any number of dummies)."""

    def __getattr__(self, name):
        return getattr(FLOW, name)

    def run_lvs(self, gds, sch=None, work=None, timeout=900, exact=False):
        return run_lvs(gds, sch or FLOW.schematic_netlist("sizing"), work, timeout, exact)


install(globals(), lab="05", flow=LabFlow(), reference=ROOT / "reference/lab05", build_wall_s=300,
        step_s=900, wall_s=1800)


def _bench_tb(work: Path) -> Path:
    """The amplifier's decks for an extracted netlist (postlayout.pex_tb), copied into the grading's
    own folder under a lock: pex_tb rewrites one shared folder in build/."""
    lock = BUILD / "amplifier" / "postlayout.tb.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    dst = work / "tb"
    with open(lock, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        shutil.copytree(pl.pex_tb(), dst)
    return dst


@pytest.fixture(scope="session")
def post(request, gds, gds_problem, work):
    """C-only extraction of the submission (the amplifier's flow) and the amplifier's own benches on
    it: the chopped gain run at tt 27 C 3.3 V (gain, AVDD current) and, only if a selected test reads
    amp_offset_post, the offset Monte Carlo (seeds 1-4).  Run folders are this grading's own."""
    if gds_problem:
        return FLOW.FlowError(f"not run: {gds_problem}")
    want = selected_params(request.session, "test_postlayout") or set(ROWS)
    ch = pl.ch
    tag = f"lab05_{work.name}"
    for d in ch.b.WORK.glob(f"{tag}_*"):        # no result of an earlier grading can be read back
        shutil.rmtree(d, ignore_errors=True)
    saved = ch.b.TB, ch.b.LINEAR_R
    try:
        ext = FLOW.extract_for_bench(gds, "c", fresh_dir(work / "pex_c"))
        ch.b.TB, ch.b.LINEAR_R = _bench_tb(work), True
        nan = float("nan")
        res = {"gain_post": [{"gain": nan, "idd_uA": nan}], "mc_post": [{"offset_uV": nan}], "gds": gds}
        # the rows' own condition: the clock block drives the switches (its shifters at transistor
        # level, the divider replayed), as blocks.amplifier.postlayout does
        with ch.b.clock_source("block"):
            if want & {"amp_gain_post", "amp_supply_post"}:
                res["gain_post"] = ch.gain(FORM["corners"], amp=Path(ext.path), tag=f"{tag}_gain")
            if "amp_offset_post" in want:
                res["mc_post"] = ch.mc(FORM["seeds"], amp=Path(ext.path), tag=f"{tag}_mc")
    except Exception as exc:      # an unextractable or unsimulatable layout fails these tests
        return exc
    finally:
        ch.b.TB, ch.b.LINEAR_R = saved
    err = check_logs(sorted({p.parent for p in ch.b.WORK.glob(f"{tag}_*/ngspice.log")}))
    if err:
        return FLOW.FlowError(f"a post-extraction bench reported an error: {err}")
    return {"ext": ext, "res": res, "verdicts": {v["id"]: v for v in pl.verdicts(res)}}
