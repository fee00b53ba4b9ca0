# Analog IC lab course on SKY130: the tunable constant-phase element and its self-test chip

Reference designs, labs and graders for a graded analog IC course on the open SKY130 kit.
The central block is a tunable fractional capacitor, Z = 1/(s^a Ca) with a = 0.5,
Ca = 10 nF/s^0.5 over 1-100 kHz: a four-section RC ladder of nfet_g5v0d10v5 gate capacitors in an
isolated p-well over deep n-well and res_xhigh_po resistors, tuned by a series DC bias on its input
(0-0.7 V) and by the bulk voltage on its own terminal (0-0.9 V).

## Two commands on a fresh machine

```
make          # main job: venv + packages, hand analysis, every block's long datasheet and sign-off
make test     # the whole test suite (what CI runs: .ci/run calls this)
make help     # every target and every block
```

Both create `.venv/` (Python 3.11, packages from `requirements.txt`) on first use. They need the
tools of the `chip` machine on PATH (ngspice, xschem, magic, netgen, klayout) and the kit under
`$PDK_ROOT` (default `/opt/pdk`, `sky130A`). The Python package `klayout` from PyPI provides
`klayout.db`; the `klayout` program on PATH runs the kit's DRC deck.

## The tree
| path | what |
|---|---|
| `blocks/<name>/` | one folder per block: `block.py` (its declaration: cell, pins, benches, layout, entry points), `<cell>.sch/.sym`, `tb/` (ngspice decks), `layout/` (layout notes; the Lab 03 reference script for the element), the block's Python modules, `README.md` (design notes, decisions), generated `datasheet.md` + `plots/` |
| `blocks/element/` | the constant-phase element: `sizing`, `schematic` (generator), `netlists`, `benches` (declarations + measures), `verdicts`, `datasheet`, `postlayout`, `placement` (layout script), `analysis` (hand analysis, `analysis.md`, `sizing.md`) |
| `blocks/element_sg13g2/` | the same element on IHP SG13G2 (issue 14): kit hook `kit.SG13G2` for the bench runner, Magic+netgen LVS of record with the kit's set-up (`Cell.kit`), datasheet with "SKY130 vs SG13G2"; sizing through `cpelab.kitsizing` (one kit-parametric sizing for both kits) |
| `blocks/amplifier/` | the chopper instrumentation amplifier (Release 4a): schematic generator, benches, datasheet, layout (`placement`, `signoff`, `postlayout`: Release 4c's amplifier cell, its rows after extraction with the clock block, `postlayout.md` C-only and `postlayout_rc.md` R+C); see its README |
| `blocks/clocks/` | the chopper's clocks (Release 4b): divider RTL (`chop_div.sv`) mapped by yosys to sky130_fd_sc_hd, drawn 1.8 -> 3.3 V level shifters, non-overlap, validated XSPICE fast model, clock-cell layout (OpenROAD-placed hd divider in its own deep n-well + drawn shifters) |
| `blocks/selftest/` | the self-test chip's core (issue 12, Release 4c): element + amplifier + clock cell (each instanced from its block's own generated cell) + RREF in one top cell `selftest_core`; sign-off of the top (LVS view with hd cells at their own level, each block's structure rules on its cell, exact device counts against the blocks), PEX views (`clk`: the clock cell's level shifters extracted, only the hd divider cut out and replayed; `cut`: without the clock cell), system bench on the `clk` view (the element's \|Z\| and phase read through the amplifier, G(f) calibrated; the clock path's non-overlap, edges and duty at the amplifier's switches), datasheet; see its README |
| `blocks/filter/` | the fractional low-pass filter (order 1.5, -30 dB/dec over 10-100 kHz): design equations, Sallen-Key-type section around the element, pfet buffer; layout not yet drawn for this design |
| `cpelab/` | shared machinery only: `spice` (the one simulator wrapper), `models` (trimmed model files), `bench` (the one bench runner), `datasheet` (the one datasheet writer), `signoff/` (the one sign-off flow), `netlist` (xschem), `ladder` (fractional ladder synthesis, kit-independent: the element, its ports and lab 01 use it), `blocks` (the registry: the only import of a block, by name), `spec`, `plots`, `grading` |
| `flow/magic/*.tcl`, `flow/netgen/*.tcl` | the Magic and netgen scripts of the sign-off flow; each header says how to run it by hand |
| `spec/spec.yaml` | the one specification table: brief's figure, limit, condition, reason per row; `spec/frozen.sha256` records the Release-1 limits |
| `reference/labNN/` | reference solutions the graders are proven against (Lab 02 and 03 use `blocks/element/` and `blocks/element/layout/`) |
| `labs/NN/` | handout, student stub, pytest grader |
| `mk/<block>.mk` | targets only one block has (the common ones come from the Makefile's patterns) |
| `tests/` | the project's tests; `tests/cases/` generated inputs (with their generator) |
| `build/` | everything generated (netlists, GDS, extraction, runs, short datasheets, `build/<block>/runtime.log`); git-ignored |

## Make targets
| target | what |
|---|---|
| `make` (`all`) | hand analysis, every block's long-form datasheet, every layout sign-off |
| `make test` | every test (CI): lab graders proven on reference, stub and planted faults; short bench forms; DRC/LVS/PEX |
| `make help` | the targets and the blocks found under `blocks/` |
| `make analysis` | `blocks/element/analysis.md`, `blocks/element/sizing.md` |
| `make <block>` | long-form datasheet: `blocks/<block>/datasheet.md` + `plots/` (element: every corner x temperature, 30 MC runs, C-only and R+C post-layout section) |
| `make <block>-short` | CI-form datasheet into `build/<block>/datasheet/` |
| `make <block>-layout` / `-drc` / `-lvs` / `-connect` | build the layout into `build/<block>/layout/`, one sign-off step (`-connect`: nets connected through conductors only, pins reach what the cell says, no floating pin island: `cpelab.signoff.connect`) |
| `make <block>-signoff` | Magic DRC + KLayout DRC per deck (feol, beol, offgrid), LVS (netgen + device counts and sizes), structure rules (incl. the n-well ring and its n-tap contacts), connectivity, area against the cell's spec row, C-only PEX: `build/<block>/layout/signoff.txt` |
| `make <block>-pex` / `<block>-pex-rc` | post-extraction benches alone: C-only / C-only plus R+C |
| `make lab NN=01 [SUBMISSION=reference\|stub\|folder]` | grade a submission (default the stub); `make lab01` ... are aliases |
| `make element-netlist` | the element's schematic from the sizing, then its netlists |

`JOBS=n` (or `CPELAB_JOBS=n`) sets the number of parallel simulator runs (default: all cores).
One bench by hand: `python -m cpelab.bench element` lists them, `python -m cpelab.bench element
corners --corner ss --temp -40` runs one.  One sign-off step by hand: `python -m cpelab.signoff
element lvs --gds FILE`, or the Tcl itself (see the header of `flow/magic/drc.tcl`).

## How to add a block in five steps
1. Make `blocks/<name>/` with an empty `__init__.py`, the xschem `<cell>.sch/.sym` (kit symbols only)
   and the decks in `tb/`: each deck includes `$MODELS` and `$DUT`, uses `$TEMP` and any `$NAME` it
   needs, and writes its results with `wrdata`.
2. Write `blocks/<name>/benches.py`: one `cpelab.bench.Bench` per deck (points, conditions, seeds,
   expected files, timeout, spec rows it feeds, `measure(bench, workdirs)`, `dut=` the block's netlist
   function, `keep=` the kit FETs it uses); `python -m cpelab.bench <name> <bench>` runs one.
3. Append the block's rows to `spec/spec.yaml` (status `added`, with the reason) and write
   `datasheet.py`: run the benches (`cpelab.bench.run` / `run_views`), judge with
   `cpelab.datasheet.verdict`, write with `cpelab.datasheet.write`; `main(argv)` returns 1 on a failed row.
4. If it has a layout: a layout script with `build(out_gds)` (devices through
   `cpelab.signoff.gencell`), and a `cpelab.signoff.Cell` (top, pins, builder, LVS netlist, kit
   devices, structure rules, `pins_reach` (what each pin must reach through conductors), `area_row`,
   planted faults from `cpelab.signoff.faults.for_cell`) and
   `Flow(cell)`; add a `layout/` folder so that the Makefile offers `-signoff`, `-pex`, ...
5. `block.py` defines `BLOCK = cpelab.blocks.Block(...)` (name, folder, cell, netlist, benches, flow,
   entry points `datasheet`/`pex`); add `tests/test_<name>_*.py` (the reference passes, a planted fault
   fails each check) and, if the block has targets of its own, `mk/<name>.mk`.  `make help` lists it.

## Labs
| lab | student does | grader judges |
|---|---|---|
| `labs/01` | ladder synthesis and the closed form (Python) | closed form, phase/Ca/|Z| on generated cases, section count, bad input |
| `labs/02` | the element's xschem schematic | netlists it, simulates, judges every element row; no ideal elements |
| `labs/03` | the element's layout (GDS) | Magic and KLayout DRC, Magic+netgen LVS, deep n-well/guard-ring structure, pins |
| `labs/04` | the chopper amplifier's xschem schematic | netlists it, pins, kit devices only (an ideal op-amp is not simulated), chopped gain and offset Monte Carlo against amp_gain / amp_offset |
| `labs/05` | the chopper amplifier's layout (GDS) | as lab 03 (Magic and KLayout DRC, Magic+netgen LVS with dummies set aside, guard rings, pins, taps in metal), the input pairs common-centroid with dummies (`cpelab.signoff.matching`), and amp_gain_post / amp_offset_post / amp_supply_post after C-only extraction, the clock block driving the switches as the rows state |
| `labs/07` | the signed-off order-1.5 filter's design equations (Sallen-Key-type section around the element; Python, in the sandbox) | closed form, cut-off, design (shape, ratio, cut-off); the student's closed form of the signed-off design against `flt_slope`; the student's R1, R2, C1 simulated in the block's transistor-level filter (tt 27, hh -40, ll 85 C) and judged by the block's verdicts on `flt_slope`, `flt_cutoff`, `flt_tune_*`, `flt_passband_gain` |

Each grader passes our reference and fails the stub and planted faults (tests under `tests/`).

### Graders and untrusted submissions (issue 9)
- Student code (lab 01 `ladder.py`, lab 03 and 05 `build_layout.py`) never runs in the grader's process:
  `cpelab/sandbox.py` runs it in bubblewrap (`bwrap`, Debian package `bubblewrap`) as uid 65534 with
  no network, its own temp folder, a read-only view of the system, kit, Python and course sources,
  and wall-time / memory / CPU / file-size / process limits; the whole sandbox is killed on timeout.
  bwrap runs as root to set up the mounts (the interpreter lives under /root, which uid 65534
  cannot enter) and starts the code through `setpriv` with every capability dropped.
  **Set-up:** `make sandbox-setup` (part of `make test` and `make lab01/02/03`) installs bubblewrap
  with `apt-get install -y bubblewrap` when it is missing (needs root) and checks that a sandbox
  starts; it fails with one line otherwise.
- Schematics and netlists (lab 02): `cpelab/netlist_filter.py` refuses Tcl in any .sch/.sym before
  xschem runs, and accepts from the netlist only device instances, `.subckt`/`.ends` and comments.
- `cpelab/grading.py`: per-step timeouts and a wall limit per lab (tool processes killed, message
  names the step), one-line messages for a missing tool or kit, emptied work folders, simulator
  logs checked for errors, GDS pre-checks, netgen report details.
- Planted hostile and careless submissions: `tests/submissions/lab0N/README.md`; their proofs:
  `tests/test_lab01_proof.py`, `tests/test_element_lab02_proof.py`, `tests/test_lab03_hostile_proof.py`,
  `tests/test_grading_machinery.py`, `tests/test_lab07_proof.py` (lab 07: `tests/submissions/lab07/`).

## Decisions a course lead should know
- Ca is specified in the untuned state (0 V series and bulk bias).
- The gate capacitors' source/drain go to the return pin and their body to the bulk pin (paper
  `000_7cc5fc3cb2cd4aaf.txt`, Fig. 2); with S=D=B there would be no bulk-source voltage to tune.
  See `blocks/element/README.md`.
- The bulk current limiter is part of the block (8 kOhm of res_xhigh_po_1p41, issue 8); every row
  is judged with VB driven from 50 Ohm, no capacitor on VB, and 1 pF at IN; the ladder is fitted with
  the limiter and the load (`blocks/element/README.md`, "Issue 8").
- Spec revisions, with reasons in `spec/spec.yaml` and `blocks/element/analysis.md`: series tuning
  ratio >= 1.35 (brief 1.5: the kit's Cgg(0.7 V)/Cgg(0) = 2.05 allows at most 1.43); bulk tuning
  "measurable" -> >= 1.10; Ca tolerance widened once (temperature terms).
- The combined library's res_xhigh_po has no temperature coefficient and no thermal noise in
  ngspice; the trimmed bench models restore the tempco explicitly and the noise bench reports the
  kit-as-is figure beside one with the resistor's noise switched on.
- Monte Carlo: N copies of the element in one netlist with per-instance mismatch and a fixed seed.
- LVS is netgen's verdict AND our own comparison of device counts per (model, W per finger, L) and
  of the W x m / L totals: netgen said "match uniquely" with one finger of C1 deleted
  (tests/test_layout_proof.py).  The Lab 03 grader compares totals only (exact=False), because
  its handout lets students split devices into fingers and segments as they like.
- Run times go to `build/<block>/runtime.log`, not into the committed datasheet (issue 8).

## Kit choices
- Models: `libs.tech/combined/sky130.lib.spice` (loads several times faster than the ngspice one;
  the two differ by ~22 % on res_xhigh_po, so the course pins the combined library).
- Ca is specified in the untuned state (0 V series and bulk bias).
