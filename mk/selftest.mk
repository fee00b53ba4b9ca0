# Issue 12: the self-test core (element + amplifier + clock cell + RREF).  Included by the Makefile.
# The common layout targets come from its patterns (blocks/selftest/block.py declares flow=FLOW):
#   make selftest-layout / -drc / -lvs / -connect / -signoff   GDS and checks in build/selftest/layout/
#   make selftest-short     CI-form datasheet (C-only extraction with the clock cell's level shifters,
#                           the divider replayed; tt 27 C; stand-in resistor)
#   make selftest           long-form datasheet blocks/selftest/datasheet.md + plots/ (as the CI form at
#                           tt 27 / hh -40 / ll 85 C, plus the clock block's schematic model and
#                           voltage-source clocks at tt 27 C as comparison lines)
# Extras:
#   make selftest-schematic     blocks/selftest/selftest_core.sch/.sym (+ the block symbols)
#   make selftest-system        the system bench alone (C-only, extracted clock path; --clocks block|ideal)
#   make amplifier-pex-rc-long  R+C extraction of the amplifier, its post-layout rows (long form):
#                               blocks/amplifier/postlayout_rc.md
.PHONY: selftest-schematic selftest-system amplifier-pex-rc-long
selftest-schematic: venv
	$(PY) -m blocks.selftest.schematic

selftest-system: venv
	$(PY) -m blocks.selftest.system

amplifier-pex-rc-long: venv
	$(PY) -m blocks.amplifier.postlayout --long --rc
