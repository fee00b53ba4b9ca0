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

## Make targets
| target | what |
|---|---|
| `make` (`all`) | hand analysis, element long-form datasheet (all corners x temperatures x tuning ends, 30 MC runs), layout sign-off |
| `make test` | every test (CI): lab graders proven on reference, stub and planted faults; short bench forms; DRC/LVS/PEX |
| `make analysis` | `reference/analysis.md`, `reference/element/sizing.md` |
| `make element-short` / `element-long` | element datasheet, CI form (build/) / long form (`reference/element/datasheet.md`), both with the post-extraction section (tt 27 C, hh -40 C, ll 85 C) |
| `make element-pex` / `element-pex-long` | post-extraction benches alone: C-only / C-only plus R+C |
| `make layout` / `layout-drc` / `layout-lvs` / `layout-pex` / `layout-pex-rc` / `layout-signoff` | element layout into `build/element/layout/`, sign-off steps |
| `make lab01` / `lab02` / `lab03` `SUBMISSION=folder` | grade a submission (`reference`, `stub` or a path; default the stub) |

## Labs
| lab | student does | grader judges |
|---|---|---|
| `labs/01` | ladder synthesis and the closed form (Python) | closed form, phase/Ca/|Z| on generated cases, section count, bad input |
| `labs/02` | the element's xschem schematic | netlists it, simulates, judges every element row; no ideal elements |
| `labs/03` | the element's layout (GDS) | Magic and KLayout DRC, Magic+netgen LVS, deep n-well/guard-ring structure, pins |

Each grader passes our reference and fails the stub and planted faults (tests under `tests/`).

## Decisions a course lead should know
- Ca is specified in the untuned state (0 V series and bulk bias).
- The gate capacitors' source/drain go to the return pin and their body to the bulk pin (paper
  `000_7cc5fc3cb2cd4aaf.txt`, Fig. 2); with S=D=B there would be no bulk-source voltage to tune.
  See `reference/element/README.md`.
- The bulk current limiter is part of the block (8 kOhm of res_xhigh_po_1p41, issue 8); every row
  is judged with VB driven from 50 Ohm, no capacitor on VB, and 1 pF at IN; the ladder is fitted with
  the limiter and the load (`reference/element/README.md`, "Issue 8").
- Spec revisions, with reasons in `spec/spec.yaml` and `reference/analysis.md`: series tuning
  ratio >= 1.35 (brief 1.5: the kit's Cgg(0.7 V)/Cgg(0) = 2.05 allows at most 1.43); bulk tuning
  "measurable" -> >= 1.10; Ca tolerance widened once (temperature terms).
- The combined library's res_xhigh_po has no temperature coefficient and no thermal noise in
  ngspice; the trimmed bench models restore the tempco explicitly and the noise bench reports the
  kit-as-is figure beside one with the resistor's noise switched on.
- Monte Carlo: N copies of the element in one netlist with per-instance mismatch and a fixed seed.

## Kit choices
- Models: `libs.tech/combined/sky130.lib.spice` (loads several times faster than the ngspice one;
  the two differ by ~22 % on res_xhigh_po, so the course pins the combined library).
- Ca is specified in the untuned state (0 V series and bulk bias).
