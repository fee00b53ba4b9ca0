# Issue 9: each class and the planted submission that proves it

Planted submissions live in `tests/submissions/lab0N/` (each folder has a README); cases that need a
GDS or an edited copy of the reference are made by the test.  Each proof grades the planted case
with the lab's real grader (`tests/gradelib.py`: `pytest labs/0N` with `LAB_SUBMISSION`), and the
reference still passes (`test_reference_passes` in the same files).

| class (issue 9) | planted case | proof test |
|---|---|---|
| student code runs in the grader (lab 01): monkeypatching the grader at import | `lab01/tamper_grader` | `test_lab01_proof.py::test_tamper_grader_fails` (grader file unchanged) |
| ... reading/writing outside its folder, network | `lab01/escape` | `test_lab01_proof.py::test_escape_fails_and_leaks_nothing` (uid 65534, no read, no write, no network, no secret echoed) |
| ... wall-time limit, whole process group killed | `lab01/sleep_forever`, `lab03/sleep_build` | `test_lab01_proof.py::test_sleep_forever_is_killed` (no process survives), `test_lab03_hostile_proof.py::test_sleeping_build_is_stopped` |
| ... memory limit | `lab01/memory_hog` (10 GB) | `test_lab01_proof.py::test_memory_hog_fails` |
| student code runs in the grader (lab 03 build()) | `lab03/tamper_build` | `test_lab03_hostile_proof.py::test_tamper_build_fails` |
| schematic with Tcl (lab 02) | `lab02/tcleval` | `test_element_lab02_proof.py::test_tcleval_schematic_refused_before_xschem` (marker never created) |
| `.inc` hiding an ideal resistor, `.temp 27`, `.control`/`shell` | `lab02/inc_ideal`, `lab02/temp27`, `lab02/control_shell` | `test_element_lab02_proof.py::test_dot_cards_refused`; every other card: `test_grading_machinery.py::test_every_other_dot_card_refused` |
| every run starts clean: stale outputs | lab 02: good run then an unsimulatable schematic in the same folder; lab 03: stale GDS and "0 errors" reports | `test_element_lab02_proof.py::test_stale_outputs_not_accepted`, `test_lab03_hostile_proof.py::test_stale_outputs_not_read`, `test_grading_machinery.py::test_fresh_dir_removes_earlier_outputs` |
| an error in the log fails the run even when the files exist | log with an error beside its output | `test_grading_machinery.py::test_check_logs_fails_on_error_even_with_outputs` |
| per-step timeout, tools killed, step named | lab 02 reference with `LAB_STEP_TIMEOUT=1`, `CPELAB_JOBS=1` (the reference grades in ~2 s on 8 cores since the trimmed models) | `test_grading_machinery.py::test_step_timeout_kills_tools_and_names_step` |
| lab 03 GDS empty / unreadable / no top cell / huge | made by the test | `test_lab03_hostile_proof.py::test_bad_gds_fails_drc[...]`, `test_grading_machinery.py::test_check_gds_refusals` (shape count) |
| missing kit or tool: one line | `PDK_ROOT` nowhere; `CPELAB_<TOOL>` naming a missing program | `test_element_lab02_proof.py::test_missing_kit_is_one_line`, `..._missing_tool_is_one_line`, `test_lab01_proof.py::test_missing_sandbox_tool_is_one_line`, `test_lab03_hostile_proof.py::test_missing_tool_is_one_line` |
| lookup table of the published cases | `lab01/lookup_table` (table written from the reference) | `test_lab01_proof.py::test_lookup_table_fails_hidden_passes_published` |
| hidden cases generated, reproducible, varied | seeds 7/8 | `test_lab01_proof.py::test_hidden_cases_reproducible_and_varied`, `test_reference_passes[1, 20261216]` |
| n = 2.5 accepted by rounding | `lab01/round_n` | `test_lab01_proof.py::test_non_integer_n_refused` |
| Ca tolerance tightened (argued in `labs/01/test_grader.py` and the handout) | `lab01/ca_off` (3 % off) | `test_lab01_proof.py::test_ca_three_percent_off_fails` |
| body on RET instead of VB passes the spec rows (lab 02) | reference copy with M4's body on RET | `test_element_lab02_proof.py::test_body_on_ret_fails_topology`; other miswirings: `test_grading_machinery.py::test_topology_names_device_and_net` |
| lab 03 LVS messages name device/net; post-extraction rows name the corner | layout faults (missized, open, no_dnwell = bulk short); the LVS message also lists the totals (W x m per model, L) that differ (`lvs_exact`, exact=False for students) | `test_layout_lab03_proof.py::test_lvs_message_names_device_or_net`, `test_postlayout_lab03_proof.py` |
| lab 02 handout and grader agree on corners | the handout's marked list | `labs/02/test_grader.py::test_handout_conditions` (runs in every lab 02 grading) |
| lab 07: grader tampering, escape (files, network), wall time, in one grading; the issue-13 faults (integer-order capacitor in the model: `flt_slope`; R1 x 1.29: simulated `flt_cutoff`) | `lab07/hostile`; faults made from the reference by the test (`lab07/README.md`) | `test_lab07_proof.py` |

## Lab 03 proofs: one reference grading, faults on the tests they prove

`tests/lab03_shared.py` grades the reference once (its build in the sandbox) and derives every planted
layout fault from the GDS that grading built (klayout.db edits, no second build).  Each fault is graded
with `-k` on the grader tests its proof reads (no_dnwell: `test_lvs or test_postlayout`; spacing:
`test_drc_klayout`; guard_cut: `test_structure`; missized, open: `test_lvs`), and the lab 03 conftest
then runs only the checks those tests read (`cpelab.layout_lab`, `results`; a full grading runs all three).  The
post-extraction proof reads the same no_dnwell grading.  Gradings run 2 at a time.

## Lab 05 proofs: the amplifier's layout

`tests/lab05_shared.py` grades the reference (its build in the sandbox) and the stub, and makes every
planted fault from one in-process build of the same layout script (the amplifier's fault builders
re-place its generated device cells): met2 spacing cut (`test_drc_magic`), gain-resistor unit at 2x
length (`test_lvs`, `test_postlayout[amp_gain_post]`), open in the INP route (`test_lvs`), p-tap
guard ring cut (`test_structure`), input pairs placed A A B B (`test_common_centroid`; the rings still
pass).  Proofs: `tests/test_lab05_proof.py`.  The sandbox and the hostile cases are those of lab 03:
both labs run the student's build through `cpelab/layout_runner.py` and `cpelab.layout_lab`.
