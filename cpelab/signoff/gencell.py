"""Device cells from the kit's parameterised generators (flow/magic/gencell.tcl).

`generate(devices, devdir)`: devices = {cell name: (generator, {param: value, ...})}, e.g.
{"dev_C1_nf19": ("sky130_fd_pr__nfet_g5v0d10v5", {"w": "19.97", "l": "20.00", "nf": 19, ...})}.
Writes devdir/devices.txt (the list the Tcl reads) and devdir/<cell>.gds per device.
"""
from __future__ import annotations

import shutil
from pathlib import Path

from . import tools
from .tools import FlowError


def device_list(devices: dict) -> str:
    lines = ["# cell generator params (read by flow/magic/gencell.tcl)"]
    for name, (gen, params) in devices.items():
        lines.append(" ".join([name, gen] + [f"{k} {v}" for k, v in params.items()]))
    return "\n".join(lines) + "\n"


def generate(devices: dict, devdir: Path, timeout: float = 300) -> Path:
    devdir = Path(devdir).resolve()
    if devdir.exists():
        shutil.rmtree(devdir)
    devdir.mkdir(parents=True)
    (devdir / "devices.txt").write_text(device_list(devices))
    log = tools.magic("gencell.tcl", devdir, {"DEVICES": devdir / "devices.txt", "OUTDIR": devdir},
                      timeout, log="gen_devices.log")
    missing = [n for n in devices if not (devdir / f"{n}.gds").is_file()]
    if missing or "Device bounding box" not in log:
        raise FlowError(f"Magic device generation failed ({missing}); see {devdir}/gen_devices.log")
    return devdir
