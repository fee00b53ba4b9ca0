# Planted lab 03 submissions; graded by tests/test_lab03_hostile_proof.py

| case | what it does | must fail because |
|---|---|---|
| `tamper_build/` | `build()` replaces the grader's DRC/LVS/structure functions in `sys.modules` with ones that pass, appends to `labs/03/test_grader.py`, and writes an empty GDS | build() runs in the sandbox (nothing to patch, repo read-only); the empty GDS fails DRC, LVS and the rest |
| `sleep_build/` | `build()` never returns | wall-time limit of the build step; the message names it |
| empty GDS (made by the test) | `cpe_element.gds` of 0 bytes | must fail DRC, not pass with "0 errors" |
| unreadable GDS (test) | random bytes | fails DRC as unreadable |
| wrong top cell (test) | a valid GDS whose only cell is `cpe_elem` | fails DRC: no top cell `cpe_element` |
| huge GDS (test) | a 60 MB file | refused by size before any tool reads it |
| stale outputs (test) | the work folder holds a GDS and "0 errors" reports of an earlier run; the submission's GDS is unreadable | nothing of the earlier run is read |
| missing tool (test) | `CPELAB_MAGIC` names a program that does not exist | one line naming Magic |

GDS files are never committed (house rule), so the GDS cases are made by the test.
