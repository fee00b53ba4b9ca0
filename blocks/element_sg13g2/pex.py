"""Post-extraction figures: Magic (the kit's libs.tech/magic set-up) extracts the layout's devices
and parasitic capacitances (C only, cthresh 0) from the GDS; the benches run on that netlist.

    python -m blocks.element_sg13g2.pex          # build/element_sg13g2/pex/
Magic exits 0 on failure: the extracted netlist is checked for the element's device counts.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

from cpelab.spice import SimulationError

from . import benches as bench
from . import kit, signoff
from .schematic import CELL, PINS
from .sizing import element_sizing

OUT = kit.BUILD / "pex"
CONDITIONS = (("tt", 27.0), ("rhi", -40.0), ("rlo", 85.0), ("ss", -40.0), ("ff", 85.0))


def extract(gds: Path, out_dir: Path = OUT, timeout: float = 600) -> Path:
    exe = shutil.which("magic")
    if not exe:
        raise SimulationError("magic is not on PATH")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    rc = kit.kit_root() / "libs.tech/magic/ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise kit.KitError(f"kit Magic set-up missing: {rc}")
    raw = out_dir / f"{CELL}_cpex_raw.spice"
    tcl = out_dir / "pex.tcl"
    tcl.write_text(f"gds read {Path(gds).resolve()}\nload {CELL}\nselect top cell\nextract path .\n"
                   f"extract all\next2spice lvs\next2spice cthresh 0\next2spice -o {raw.name}\nquit -noprompt\n")
    try:
        p = subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(rc), tcl.name], cwd=out_dir,
                           capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL,
                           env=dict(__import__("os").environ, PDK_ROOT=str(kit.kit_root().parent)))
    except subprocess.TimeoutExpired:
        raise SimulationError(f"Magic extraction of {gds} did not finish within {timeout:.0f} s") from None
    (out_dir / "magic.log").write_text(p.stdout + p.stderr)
    if not raw.is_file():
        raise SimulationError(f"Magic wrote no netlist for {gds}: {(p.stdout + p.stderr)[-400:]}")
    text = raw.read_text()
    s = element_sizing()
    n_fing = sum(c.nf for c in s.caps)
    n_res = sum(r.ninst for r in s.res)
    got_f = len(re.findall(r"\bsg13_hv_nmos\b", text))
    got_r = len(re.findall(r"\brppd\b", text))
    if got_f != n_fing or got_r != n_res:
        raise SimulationError(f"Magic extraction of {gds}: {got_f} gate fingers and {got_r} rppd "
                              f"(expected {n_fing} and {n_res}); see {out_dir / 'magic.log'}")
    missing = [x for x in PINS if not re.search(rf"\b{x}\b", text)]
    if missing:
        raise SimulationError(f"Magic extraction of {gds}: no net named {missing} (labels lost?)")
    # Magic wrote the top cell without ports: give it the element's pin order
    text = re.sub(rf"^\.subckt {CELL}\s*$", f".subckt {CELL} {' '.join(PINS)}", text, count=1, flags=re.M)
    out = out_dir / f"{CELL}_cpex.spice"
    out.write_text(text)
    return out


def run(gds: Path | None = None):
    gds = gds or signoff.build()
    net = extract(gds)
    n_c = len(re.findall(r"^C\d+ ", net.read_text(), re.M))
    res = []
    for c, t in CONDITIONS:
        res.append(bench.measure(c, t, netlist=net, workdir=OUT / f"ztune_{c}_{t:g}"))
    return net, n_c, res


def main(argv=None) -> int:
    net, n_c, res = run()
    print(f"{net}: {n_c} capacitors")
    for r in res:
        print(" ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}" for k, v in r.items()))
    v = bench.judge_rows(res)
    for rid, (ok, worst, msg) in v.items():
        print(("PASS " if ok else "FAIL ") + msg)
    return 0 if all(x[0] for x in v.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
