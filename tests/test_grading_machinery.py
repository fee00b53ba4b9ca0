"""Unit proofs of the shared grader machinery (issue 9): every check here is shown failing on a
planted input.  The lab-level proofs are in tests/test_lab01_proof.py, test_element_lab02_proof.py,
test_lab03_hostile_proof.py."""
import re
import sys
import time
from pathlib import Path

import pytest

from cpelab import grading, netlist_filter as nf
from cpelab.netlist import netlist_schematic
from tests import gradelib

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "labs/02"))
import lab02_topology  # noqa: E402

sys.path.remove(str(ROOT / "labs/02"))


@pytest.fixture(scope="module")
def ref_netlist(tmp_path_factory):
    d = tmp_path_factory.mktemp("nl")
    return netlist_schematic(ROOT / "blocks/element/cpe_element.sch", d, name="cpe_element.spice").read_text()


def test_reference_netlist_accepted_and_topology_matches(ref_netlist):
    parsed = nf.filter_netlist(ref_netlist)
    assert parsed.subckt == "cpe_element" and parsed.pins == ["IN", "RET", "VB", "DNW"]
    assert len(parsed.instances) > 10
    assert lab02_topology.check(parsed) == []


@pytest.mark.parametrize("card", [".inc x.spice", ".include x.spice", ".lib x.lib tt", ".temp 27", ".option gmin=1e-9",
                                  ".options klu", ".param k=2", ".control", ".endc", ".model r1 r", ".func f(x) x",
                                  ".global VB", ".csparam a=1", ".ic v(IN)=0", ".nodeset v(IN)=0"])
def test_every_other_dot_card_refused(ref_netlist, card):
    text = ref_netlist.replace(".ends", card + "\n.ends")
    with pytest.raises(nf.Refused) as e:
        nf.filter_netlist(text, "n")
    assert f"the card {card.split()[0].lower()} is not accepted" in str(e.value)
    assert re.search(r"n line \d+", str(e.value))


def test_control_word_on_instance_refused(ref_netlist):
    text = ref_netlist.replace(".ends", "XR9 IN RET RET sky130_fd_pr__res_xhigh_po_0p35 L=1 shell rm\n.ends")
    with pytest.raises(nf.Refused, match="control-language word 'shell'"):
        nf.filter_netlist(text)


def test_schematic_tcl_refused():
    probs = nf.check_schematic_text("T {tcleval([exec id])} 0 0 0 0 0.4 0.4 {}\n"
                                    "C {/etc/evil.sym} 0 0 0 0 {name=x1}\n"
                                    "C {devices/launcher.sym} 0 0 0 0 {name=h1 tclcommand=\"exec ls\"}\n"
                                    "C {sub.sym} 0 0 0 0 {name=x2 schematic=../../other/sub.sch}\n", "a.sch")
    assert len(probs) == 4 and any("'../../other/sub.sch'" in p for p in probs)
    assert any("line 1: tcleval" in p for p in probs) and any("line 2: symbol reference '/etc/evil.sym'" in p
                                                                 for p in probs)
    assert any("line 3: tclcommand" in p for p in probs)
    assert nf.check_schematic_text((ROOT / "blocks/element/cpe_element.sch").read_text(), "ref") == []


@pytest.mark.parametrize("edit, expect", [
    (lambda t: t.replace("XM4 RET g4 RET PW", "XM4 RET g4 RET RET"), "XM4: body on net RET"),
    (lambda t: t.replace("XM3 RET g3 RET PW", "XM3 IN g3 RET PW"), "XM3: drain on net IN"),
    (lambda t: t.replace("XR4_1 g4 IN RET", "XR4_1 g4 IN VB"), "XR4_1: resistor body on net VB"),
    (lambda t: t.replace("XR2_1 r2_1 IN RET", "XR2_1 r2_1 RET RET"), "is fed by 0"),
    (lambda t: t.replace("XMp RET IN RET PW", "XMp RET DNW RET PW"), "XMp: gate on pin DNW"),
    # issue 8: the limiter between VB and the p-well, and every body behind it
    (lambda t: t.replace("XRlim PW VB RET", "XRlim PW IN RET"), "expected one limiter resistor from VB"),
    (lambda t: t.replace(" RET PW sky130_fd_pr__nfet", " RET VB sky130_fd_pr__nfet"), "body on net VB"),
])
def test_topology_names_device_and_net(ref_netlist, edit, expect):
    text = edit(ref_netlist)
    assert text != ref_netlist
    probs = lab02_topology.check(nf.filter_netlist(text))
    assert any(expect in p for p in probs), probs


def test_check_logs_fails_on_error_even_with_outputs(tmp_path):
    wd = tmp_path / "run"
    wd.mkdir()
    (wd / "z.dat").write_text("1 2\n")                      # the expected output exists ...
    (wd / "ngspice.log").write_text("Circuit: x\nError: unknown subckt: xfoo\n")   # ... but the log has an error
    assert "unknown subckt" in grading.check_logs([wd])
    (wd / "ngspice.log").write_text("Circuit: x\nNote: all fine\n")
    assert grading.check_logs([wd]) is None
    (wd / "ngspice.log").unlink()
    assert "wrote no log" in grading.check_logs([wd])


def test_fresh_dir_removes_earlier_outputs(tmp_path):
    d = tmp_path / "w"
    (d / "sub").mkdir(parents=True)
    (d / "sub" / "z.dat").write_text("stale")
    grading.fresh_dir(d)
    assert d.is_dir() and not any(d.iterdir())


def test_netgen_details_names_devices_and_nets():
    rpt = ("Number of nets: 8 **Mismatch**             |Number of nets: 7 **Mismatch**             \n"
           "Net: a_1_2#                                |(no matching net)                          \n"
           "Net: VB                                    |Net: VB                                    \n"
           "sky130_fd_pr__nfet_g5v0d10v5:2 vs. sky130_fd_pr__nfet_g5v0d10v5:M4:\n"
           " w circuit1: 60   circuit2: 64   (delta=6.45%, cutoff=1%)\n")
    d = grading.netgen_details(rpt)
    assert "layout net a_1_2# has no matching net in the schematic" in d
    assert any("sky130_fd_pr__nfet_g5v0d10v5:M4 (schematic)" in x and "w = 64 in the schematic, 60 in the layout" in x
               for x in d)


def test_check_gds_refusals(tmp_path):
    g = tmp_path / "a.gds"
    assert "no GDS" in grading.check_gds(g, "top")
    g.write_bytes(b"")
    assert "empty" in grading.check_gds(g, "top")
    g.write_bytes(b"\x01" * 100)
    assert "cannot be read" in grading.check_gds(g, "top")
    import klayout.db as db
    ly = db.Layout()
    c = ly.create_cell("top")
    ly.write(str(g))
    assert "holds no shapes" in grading.check_gds(g, "top")
    for i in range(20):
        c.shapes(ly.layer(66, 20)).insert(db.Box(0, 0, 10 + i, 10))
    ly.write(str(g))
    assert grading.check_gds(g, "top") is None
    assert "shapes, above the grader's limit of 10" in grading.check_gds(g, "top", max_shapes=10)
    assert "above the grader's limit" in grading.check_gds(g, "top", max_bytes=10)


def _ngspice_children_alive(tag):
    for p in Path("/proc").iterdir():
        if p.name.isdigit():
            try:
                cmd = (p / "cmdline").read_bytes().decode(errors="replace")
                if "ngspice" in cmd and tag in str((p / "cwd").resolve()):
                    return True
            except OSError:
                pass
    return False


def test_step_timeout_kills_tools_and_names_step():
    """A grader step that runs past its limit fails with the step's name and kills its tools."""
    t0 = time.time()
    # one simulator at a time so the 16 reference runs (~0.2 s each with the trimmed models) outlast 1 s
    p = gradelib.grade("02", "reference", env={"LAB_STEP_TIMEOUT": "1", "CPELAB_JOBS": "1"}, timeout=300)
    assert p.returncode == 1, p.stdout[-3000:]
    assert time.time() - t0 < 120
    assert re.search(r"step labs/02/test_grader.py::\S+ \(setup\) timed out after 1 s \(step limit\); every tool "
                     r"process it started was killed", p.stdout), p.stdout[-3000:]
    time.sleep(0.5)
    assert not _ngspice_children_alive("build/lab02")


def test_sandbox_results_refuse_symlinks_out(tmp_path):
    """A sandboxed process cannot make the grader read a host file through a symlink it left."""
    from cpelab.sandbox import Result
    wd = tmp_path / "wd"
    (wd / "real").mkdir(parents=True)
    (wd / "real" / "a.json").write_text("{}")
    secret = tmp_path / "secret.json"
    secret.write_text('{"secret": 1}')
    (wd / "link.json").symlink_to(secret)
    (wd / "out").symlink_to(tmp_path)
    r = Result(0, False, 0.0, wd)
    assert r.read_json("real/a.json") == {}
    assert r.read_json("link.json") is None and r.file("out/secret.json") is None


def test_handout_condition_check_can_fail():
    text = (ROOT / "labs/02/handout.md").read_text()
    good = lab02_topology.handout_conditions(text)
    assert good == sorted([("tt", 27), ("hh", -40), ("ll", 85), ("fs", -40), ("fs", 85)])
    assert lab02_topology.handout_conditions(text.replace("fs 85 C", "ff 85 C")) != good
    assert lab02_topology.handout_conditions("7 corners x 3 temperatures") == []
