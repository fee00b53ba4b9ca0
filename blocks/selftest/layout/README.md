# selftest_core layout

The layout script is `blocks/selftest/layout.py` (klayout.db; the blocks' cells built by their own
flows); the sign-off cell, LVS/PEX views and planted faults are in `blocks/selftest/signoff.py`.
This folder marks the block as one with a layout for the Makefile's pattern targets
(`make selftest-layout`, `-drc`, `-lvs`, `-connect`, `-signoff`, `-pex`).  GDS goes to build/ only.
