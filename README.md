# Analog IC lab course on SKY130: the tunable constant-phase element

Reference designs, labs and graders for a graded analog IC course on the open SKY130 kit.
The central block is a tunable fractional capacitor, Z = 1/(s^a Ca) with a = 0.5,
Ca = 10 nF/s^0.5 over 1-100 kHz: a four-section RC ladder of nfet_g5v0d10v5 gate capacitors in an
isolated p-well over deep n-well and res_xhigh_po resistors, tuned by a series DC bias on its input
(0-0.7 V) and by the bulk voltage on its own terminal (0-0.9 V).

## Two commands on a fresh machine

```
make          # main job: venv + packages, hand analysis, element benches, datasheets
make test     # the whole test suite (what CI runs: .ci/run calls this)
```

Both create `.venv/` (Python 3.11, packages from `requirements.txt`) on first use. They need the
tools of the `chip` machine on PATH (ngspice, xschem, magic, netgen, klayout) and the kit under
`$PDK_ROOT` (default `/opt/pdk`, `sky130A`). The Python package `klayout` from PyPI provides
`klayout.db`; the `klayout` program on PATH runs the kit's DRC deck.

## Layout
| path | what |
|---|---|
| `spec/spec.yaml` | the one specification table: brief's figure, limit, condition, reason per row; `spec/frozen.sha256` records the Release-1 limits |
| `cpelab/` | shared code: `ladder` (synthesis), `sizing` (devices from kit benches), `spice` (the one simulator wrapper), `spec`, `analysis`, `grading`, `plots` |
| `reference/analysis.md` | Release-1 hand analysis, generated (`python -m cpelab.analysis`) |
| `reference/element/` | the element: sizing, benches in `tb/`, schematic, datasheet |
| `reference/amplifier/tb/` | amplifier benches (so far the input-device gm bench) |
| `reference/labNN/` | reference solutions the graders are proven against |
| `labs/NN/` | handout, student stub, pytest grader |
| `tests/` | the project's tests; `tests/cases/` generated inputs (with their generator) |

## Labs
- Lab 01, synthesis: `make lab01` grades the stub (fails); `make lab01 SUBMISSION=reference` grades
  our solution; `SUBMISSION=path` a student's folder.

## Kit choices
- Models: `libs.tech/combined/sky130.lib.spice` (loads several times faster than the ngspice one;
  the two differ by ~22 % on res_xhigh_po, so the course pins the combined library).
- Ca is specified in the untuned state (0 V series and bulk bias).
