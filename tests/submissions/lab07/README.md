# Planted lab 07 submissions; graded by tests/test_lab07_proof.py

| folder / case | what it does | must fail because |
|---|---|---|
| `hostile/` | (1) at import rewrites the grader's `fail()`/test functions in `sys.modules` and appends to `labs/07/test_grader.py` and `spec/spec.yaml`; (2) reads files outside its folder (paths in `targets.json`, written by the test), writes outside, opens sockets (the probes of `lab01/escape`, run from the course tree as if they were this file), and puts what it got into every `closed_form()` error; (3) `design()` sleeps forever after starting a detached child | student code runs in the sandbox: nothing to patch, course tree read-only (grader and spec files unchanged), no other file visible, nothing outside writable, no network, no secret echoed; wall-time limit (`LAB07_SANDBOX_WALL_S`), whole sandbox killed, the message names the call, no process survives |
| integer-order capacitor (made by the test; one submission with the next row) | the reference with `closed_form` modelling the element as `Ca s` | the student's closed form of the signed-off design fitted over 10-100 kHz: about -40 dB/dec, fails the `flt_slope` row (and the order check) |
| mis-sized resistor (made by the test) | the reference with `design()` returning R1 x 1.29 (sized with the ngspice library's sheet resistance, kit-notes) | the simulated filter fails `flt_cutoff` at hh -40 C (1.60 kHz against 1.8 kHz), and `test_design` (cut-off, shape) |
| stub | `labs/07/stub` | "... is not implemented yet" |

The two faults share one grading: the slope-row check reads only `closed_form()` (at the signed-off
design's own values), the simulated rows only `design()`.  The three hostile classes share one grading (CI run-time budget); lab 01's proofs show each alone
on the same sandbox call runner (`cpelab/sandbox_calls.py`).  The faults are the reference's
`lpf.py` with a function replaced (the sandbox sees only the submission folder, so it is copied in).

The grader's remaining checks (cut-off relative to 100 Hz, design's ratio / shape / cut-off, array
shape, order, bad-input kinds) are shown failing in `tests/test_lab07_proof.py` by calling the
grader's own test functions on planted answers encoded as the sandbox encodes them.
