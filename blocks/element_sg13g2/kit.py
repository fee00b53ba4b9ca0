"""The IHP SG13G2 kit as the element's benches use it: model sections per corner, the OSDI
set-up (.spiceinit) and one run function on top of `cpelab.spice.run`.

Two users: the element's benches are cpelab.bench.Bench declarations with `kit=SG13G2` (the runner's
kit hook: `.include $MODELS` becomes this kit's library sections, `prepare` writes the .spiceinit);
the characterisation decks (devices.py) use `run()` here: a deck names its models with the line
`{MODELS}` and its temperature with `{TEMP}`; `run()` fills them and writes the same .spiceinit
(the kit's libs.tech/ngspice/.spiceinit with $PDK_ROOT/$PDK written out) into the run folder.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from cpelab import spice

HERE = Path(__file__).resolve().parent
TB = HERE / "tb"
BUILD = spice.BUILD / "element_sg13g2"
PDK = "ihp-sg13g2"

# corner label -> (MOS-HV section of cornerMOShv.lib, section of cornerRES.lib); cornerDIO.lib follows
# the kit gives FET corners (mos_tt/ss/ff/sf/fs, nominal resistors) and resistor corners
# (res_bcs: rhigh 1020 ohm/sq, res_wcs: 1700 ohm/sq; typical FETs).  "rlo"/"rhi" name the
# resistor corners by their effect (low / high sheet resistance), read from cornerRES.lib.
CORNERS = {
    "tt": ("mos_tt", "res_typ"),
    "ss": ("mos_ss", "res_typ"),
    "ff": ("mos_ff", "res_typ"),
    "sf": ("mos_sf", "res_typ"),
    "fs": ("mos_fs", "res_typ"),
    "rlo": ("mos_tt", "res_bcs"),
    "rhi": ("mos_tt", "res_wcs"),
}
SPEC_CORNERS = tuple(CORNERS)
TEMPS = (-40.0, 27.0, 85.0)


class KitError(spice.SimulationError):
    pass


def kit_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PDK
    for need in ("libs.tech/ngspice/models/cornerMOShv.lib", "libs.tech/ngspice/.spiceinit",
                 "libs.tech/ngspice/osdi/psp103.osdi"):
        if not (root / need).is_file():
            raise KitError(f"IHP SG13G2 kit not found: {root / need} does not exist "
                           "(set PDK_ROOT to the folder holding ihp-sg13g2)")
    return root


def models_dir() -> Path:
    return kit_root() / "libs.tech/ngspice/models"


def model_lines(corner: str = "tt", mismatch: bool = False) -> str:
    if corner not in CORNERS:
        raise KitError(f"unknown SG13G2 corner {corner!r}; known: {', '.join(CORNERS)}")
    mos, res = CORNERS[corner]
    sfx = "_mismatch" if mismatch else ""
    m = models_dir()
    # diodes (the isolbox: p-well/nBuLay and nBuLay/substrate junctions) follow the FET corner where
    # the kit has one (dio_tt/ss/ff), typical otherwise
    dio = {"mos_ss": "dio_ss", "mos_ff": "dio_ff"}.get(mos, "dio_tt")
    return (f".lib {m}/cornerMOShv.lib {mos}{sfx}\n"
            f".lib {m}/cornerRES.lib {res}{sfx}\n"
            f".lib {m}/cornerDIO.lib {dio}\n")


def fill(text: str, corner: str = "tt", temp: float = 27.0, mismatch: bool = False, **subs) -> str:
    text = text.replace("{MODELS}", model_lines(corner, mismatch)).replace("{TEMP}", f"{temp:g}")
    for k, v in subs.items():
        text = text.replace("{" + k + "}", str(v))
    return text


def spiceinit_text() -> str:
    """The kit's libs.tech/ngspice/.spiceinit (OSDI modules PSP103, r3_cmc, mosvar; model search
    path) with $PDK_ROOT/$PDK written out, so that a run needs no environment variables."""
    root = kit_root()
    return (root / "libs.tech/ngspice/.spiceinit").read_text() \
        .replace("$PDK_ROOT/$PDK", str(root)).replace("$PDK_ROOT/ihp-sg13g2", str(root))


def prepare(workdir: Path) -> Path:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit_text())
    return workdir


class _Kit:
    """The kit hook of cpelab.bench (Bench(kit=SG13G2)): model sections per corner and the
    per-run .spiceinit."""
    name = PDK

    @staticmethod
    def model_lines(corner: str = "tt", mm: bool = False) -> str:
        return model_lines(corner, mm)

    @staticmethod
    def prepare(workdir: Path) -> Path:
        return prepare(workdir)


SG13G2 = _Kit()


def run(deck: str | Path, *, workdir: Path, name: str | None = None, corner: str = "tt",
        temp: float = 27.0, mismatch: bool = False, expect=(), timeout: float = 300, **subs) -> Path:
    """Fill and run one deck (path or text) in `workdir` with the kit's OSDI set-up."""
    if isinstance(deck, Path) or "\n" not in str(deck):
        p = Path(deck)
        if not p.is_absolute():
            p = TB / p
        if not p.is_file():
            raise KitError(f"bench deck not found: {p}")
        text, name = p.read_text(), name or p.name
    else:
        text = deck
    text = fill(text, corner, temp, mismatch, **subs)
    left = re.findall(r"\{[A-Z][A-Z_0-9]*\}", text)
    if left:
        raise KitError(f"{name or 'deck'}: placeholders not filled: {', '.join(sorted(set(left)))}")
    prepare(workdir)
    return spice.run(text, name=name or "deck", workdir=workdir, expect=tuple(expect), timeout=timeout)


def run_many(jobs: list[dict], workers: int = 3) -> list[Path]:
    """Parallel runs (at most `workers` ngspice processes; the machine is shared)."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max(1, workers)) as pool:
        return list(pool.map(lambda kw: run(**kw), jobs))
