"""Generate tests/cases/lab01_cases.json: the ladder cases lab 01's grader runs.

Cases cover other Ca, other bands, a = 0.3/0.5/0.7 and N = 3..6.  A case is kept only if the
course's reference synthesis meets it with margin (worst phase error <= 3 deg against the 4 deg
limit), so every kept case is achievable.  Deterministic: re-running gives the same file.
"""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from cpelab.ladder import phase_error, synthesize  # noqa: E402

OUT = Path(__file__).with_name("lab01_cases.json")


def main():
    cases = [{"name": "default", "a": 0.5, "ca": 10e-9, "band": [1e3, 100e3], "n": 4}]
    grid = [(a, ca, band, n)
            for a in (0.3, 0.5, 0.7)
            for ca, band in ((1e-9, (10e3, 1e6)), (40e-9, (2e3, 200e3)), (10e-9, (1e3, 100e3)),
                             (100e-9, (100.0, 10e3)))
            for n in (3, 4, 5, 6)]
    for a, ca, band, n in grid:
        lad = synthesize(a, ca, band, n)
        err = phase_error(lad)
        if err <= 3.0:
            cases.append({"name": f"a{a}_ca{ca:g}_{band[0]:g}-{band[1]:g}Hz_n{n}", "a": a, "ca": ca,
                          "band": list(band), "n": n, "reference_phase_error_deg": round(err, 3)})
    OUT.write_text(json.dumps({"phase_tol_deg": 4.0, "ca_tol": 0.10, "cases": cases}, indent=1) + "\n")
    print(f"{len(cases)} cases -> {OUT}")


if __name__ == "__main__":
    main()
