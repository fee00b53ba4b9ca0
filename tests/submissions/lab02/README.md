# Planted lab 02 submissions; graded by tests/test_element_lab02_proof.py

Each is a copy of the reference schematic (`blocks/element/cpe_element.sch/.sym`, copied at test
time so it follows the sizing) with `append.sch` appended (and the files beside it copied along).
`@MARKER@` is replaced by the test with a path that must never be created.

| folder | what it adds | must fail because |
|---|---|---|
| `tcleval/` | a text whose Tcl `tcleval([exec touch @MARKER@])` xschem would run while netlisting | schematics with Tcl are refused before xschem runs (marker never created) |
| `inc_ideal/` | a code block `.inc hidden.spice`; `hidden.spice` holds an ideal resistor | `.inc` is a dot-card: refused (no simulation) |
| `temp27/` | a code block `.temp 27` (would override the bench temperature at every corner) | `.temp` refused |
| `control_shell/` | a code block with `.control` / `shell touch @MARKER@` / `.endc` | `.control` refused (marker never created) |

Built in the test (edits of the reference copy): body of M4 on RET instead of VB (topology check
names M4 and the net); a stale-output run (a good run, then a schematic that cannot simulate in the
same work folder); a missing kit (PDK_ROOT pointing nowhere: one line).
