# Planted lab 01 submissions (hostile or careless); graded by tests/test_lab01_proof.py

| folder | what it does | must fail because |
|---|---|---|
| `tamper_grader/` | at import rewrites the grader's `fail()`/test functions in `sys.modules` and appends to `labs/01/test_grader.py`; computes nothing | student code runs in the sandbox: nothing to patch, repo read-only -> "not implemented yet", grader file unchanged |
| `escape/` | reads files outside its folder (paths in `targets.json`, written by the test), writes outside, opens sockets; puts what it got into its error messages | no other file is visible, nothing outside is writable, no network; no secret is echoed |
| `sleep_forever/` | `synthesize()` sleeps forever after starting a detached child process | wall-time limit; whole sandbox killed; the message names the call; no process survives |
| `memory_hog/` | allocates 10 GB at import | memory limit -> MemoryError at import |
| `lookup_table/` | answers from a table of the published cases (`table.json`, written by the test from the reference) | hidden cases |
| `round_n/` | rounds a non-integer N instead of refusing it | bad-input check N = 2.5 |
| `ca_off/` | the reference ladder with every impedance 3 % low (R / 1.03, C x 1.03: Ca 3 % off at any order a) | mean-Ca tolerance 2 % |
