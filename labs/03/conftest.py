"""Lab 03 grader set-up (the element's layout): the shared layout-lab fixtures (cpelab.layout_lab:
submission, sandboxed build through cpelab/layout_runner.py, GDS pre-checks, DRC/LVS once per
session, only the checks the selected tests read) and the element's post-extraction benches."""
import pytest

from blocks.element.block import FLOW as flow
from cpelab.grading import check_logs, fresh_dir
from cpelab.layout_lab import install
from cpelab.spice import ROOT


def _prefetch():
    """The sizing's kit benches and its robust ladder fit, cached in build/char/ (read-only in the
    sandbox, which cannot write them: a fresh checkout failed the build with 'Read-only file system')."""
    from blocks.element import sizing
    sizing.prefetch()
    sizing.element_sizing()


# exact=False in LVS: the handout lets students split devices into fingers and segments as they
# like; the totals of W x m per model and L (and L of the resistors) must still equal the schematic's
install(globals(), lab="03", flow=flow, reference=ROOT / "blocks/element/layout", build_wall_s=300,
        step_s=900, wall_s=1800, lvs_exact=False, prefetch=_prefetch)


@pytest.fixture(scope="session")
def post(gds, gds_problem, work):
    """Post-extraction figures: C-only PEX of the submission, the element benches at tt 27 C,
    hh -40 C and ll 85 C, every element row of the spec table judged (blocks.element.postlayout)."""
    from blocks.element import postlayout as pl
    if gds_problem:
        return flow.FlowError(f"not run: {gds_problem}")
    try:
        ext = pl.extract(gds, "c", work / "pex_c")
        bench = fresh_dir(work / "bench")
        meas = pl.simulate({"sub": ext.path}, conds=pl.CONDS, sweeps=False, root=bench)["sub"]
    except Exception as exc:      # an unextractable or unsimulatable layout fails these tests
        return exc
    err = check_logs(sorted({p.parent for p in bench.rglob("ngspice.log")}))
    if err:                       # an error in a log fails the run even when its tables exist
        return flow.FlowError(f"a post-extraction bench reported an error: {err}")
    area = (flow.bbox_area_mm2(gds), "bounding box of the submitted layout")
    return {"ext": ext, "meas": meas, "verdicts": {v["id"]: v for v in pl.judge(meas, area)}}
