"""Common part of the element benches: fill a deck template, run it, read its tables.

Deck templates live in reference/element/tb/.  Placeholders: $MODELS (trimmed model file from
cpelab.bench_models, or the full library section via `full_lib=True`), $ELEMENT (the element
netlist from cpelab.netlist), the row conditions ($RVB $DECOUPLE $FRONT $LOAD, defaults in
ROW_CONDITIONS; PAD and DECOUPLED are the information-only variants) and any $NAME in `params`.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench_models, spice
from .netlist import element_netlist

TB = spice.ROOT / "reference/element/tb"
WORK = spice.BUILD / "element/bench"
A = 0.5
BAND = (1e3, 100e3)

# Conditions of every judged row (issue 8): the VB pin driven from a 50 Ohm source, no capacitor
# on VB (the limiter is in the block), the load at IN the sizing was fitted with (amplifier input +
# routing), the drive straight on IN.  The sizing's values are used so that a change flows through.
from .sizing import C_LOAD, R_VB_SOURCE   # noqa: E402

ROW_CONDITIONS = {"RVB": f"{R_VB_SOURCE:g}", "DECOUPLE": "* no capacitor on VB",
                  "FRONT": "Vfront drv in 0", "LOAD": f"Cload in ret {C_LOAD:g}"}
# information only, beside the rows: the element measured through a pad as paper 000 simulates it
# (200 Ohm in series, 1 pF at the pad), and the bulk AC-grounded by a 1 uF bench capacitor
PAD = {"FRONT": "Rpad drv in 200\nCpad drv ret 1p"}
DECOUPLED = {"DECOUPLE": "Cdec vb ret 1u"}


@dataclass
class Job:
    deck: str                      # template file name in TB (or a path)
    tag: str                       # unique work-folder name
    params: dict = field(default_factory=dict)
    corner: str = "tt"
    mm: bool = False
    element: Path | None = None    # element netlist (default: the reference)
    expect: tuple = ("z.dat",)
    timeout: float = 120
    full_lib: bool = False         # use `.lib <combined> <corner>` instead of the trimmed file
    rtc: bool = True
    rnoise: bool = False

    def text(self) -> str:
        src = Path(self.deck) if Path(self.deck).is_absolute() else TB / self.deck
        if not src.is_file():
            raise spice.SimulationError(f"bench deck not found: {src}")
        t = src.read_text()
        if self.full_lib:
            t = t.replace(".include $MODELS", f".lib $MODELS {self.corner}{'_mm' if self.mm else ''}")
            models = spice.combined_lib()
        else:
            models = bench_models.corner_file(self.corner, self.mm, self.rtc, self.rnoise)
        elem = Path(self.element) if self.element else element_netlist()
        t = t.replace("$ELEMENT", str(elem)).replace("$MODELS", str(models))
        params = {**ROW_CONDITIONS, "VPW": pwell_probe(elem), **self.params}
        for k, v in params.items():
            t = t.replace(f"${k}", str(v))
        left = re.findall(r"\$[A-Z][A-Z_0-9]*", t.replace("$PDK_ROOT", ""))
        if left:
            raise spice.SimulationError(f"{src.name}: placeholders not filled: {sorted(set(left))}")
        return t

    def kwargs(self, root: Path) -> dict:
        name = Path(self.deck).stem
        return dict(deck=self.text(), name=f"{name}.spice", workdir=root / self.tag,
                    timeout=self.timeout, expect=self.expect)


def pwell_probe(element: Path) -> str:
    """The p-well voltage as ngspice names it in a bench that instantiates the element as X1: the
    block's PW net (behind the limiter) when its netlist has one, else the VB pin (a netlist without
    the limiter, e.g. an extraction of an older layout)."""
    try:
        text = Path(element).read_text()
    except OSError:
        return "v(vb)"
    return "v(x1.pw)" if re.search(r"^[^*].*\sPW(\s|$)", text, re.M | re.I) else "v(vb)"


def run_jobs(jobs: list[Job], root: Path = WORK, workers: int | None = None) -> list[Path]:
    """Run the jobs in parallel; a failure raises SimulationError naming the bench deck, the
    element netlist it included and the ngspice log."""
    element_netlist()                         # netlist once, before the threads start
    kws = [j.kwargs(root) for j in jobs]

    def one(pair):
        job, kw = pair
        try:
            return spice.run(**kw)
        except spice.SimulationError as exc:
            elem = Path(job.element) if job.element else element_netlist()
            raise spice.SimulationError(f"bench {job.deck} [{job.tag}] on element netlist {elem}: {exc}") from None

    from concurrent.futures import ThreadPoolExecutor
    import os
    # CPELAB_JOBS caps the parallel simulators (a shared machine); default: one per core
    workers = workers or int(os.environ.get("CPELAB_JOBS", "0") or 0) or max(1, min(len(kws), os.cpu_count() or 1))
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(one, zip(jobs, kws)))


def read_z(wd: Path, name: str = "z.dat") -> tuple[np.ndarray, np.ndarray]:
    d = spice.read_table(Path(wd) / name)
    return d[:, 0], d[:, 1] + 1j * d[:, 3]


def band_mask(f, band=BAND):
    return (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))


def ca_of(f, z, a=A):
    return 1.0 / (np.abs(z) * (2 * np.pi * f) ** a)


def ca_mean(f, z, band=BAND):
    """Geometric-mean Ca over the band, nF/s^0.5."""
    m = band_mask(f, band)
    return float(np.exp(np.mean(np.log(ca_of(f[m], z[m])))) * 1e9)


def phase_deg(z):
    return np.degrees(np.angle(z))


def worst_phase(f, z, band=BAND, target=-90 * A):
    """The in-band phase farthest from the target (deg, signed value, not the error)."""
    m = band_mask(f, band)
    ph = phase_deg(z[m])
    return float(ph[np.argmax(np.abs(ph - target))])


def phase_band(f, z, lo=-49.0, hi=-41.0, around=10e3):
    """Contiguous frequency range around `around` where lo <= phase <= hi (Hz, Hz)."""
    ph = phase_deg(z)
    ok = (ph >= lo) & (ph <= hi)
    i = int(np.argmin(np.abs(f - around)))
    if not ok[i]:
        return float("nan"), float("nan")
    a = i
    while a > 0 and ok[a - 1]:
        a -= 1
    b = i
    while b < len(f) - 1 and ok[b + 1]:
        b += 1
    return float(f[a]), float(f[b])
