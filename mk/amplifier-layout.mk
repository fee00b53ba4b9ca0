# Issue 12 (first part): the amplifier cell's layout.  Included by the Makefile.  The common layout
# targets come from its patterns (blocks/amplifier/block.py declares flow = signoff.FLOW):
#   make amplifier-layout / -drc / -lvs / -signoff   GDS, checks and C-only PEX in build/amplifier/layout/
#   make amplifier-pex         post-layout rows, CI form: build/amplifier/postlayout/postlayout.md
#   make amplifier-pex-rc      the same on the R+C extraction: build/amplifier/postlayout/postlayout_rc.md
# Extras:
#   make amplifier-structure       the guard-ring structure rules alone
#   make amplifier-postlayout-long long form (pre and post side by side, 17 corners, 30 seeds,
#                                  PSRR 10 seeds, static noise; clock block driving the switches):
#                                  blocks/amplifier/postlayout.md
#   make amplifier-layout-png      blocks/amplifier/layout/chopper_ia_layout.png
.PHONY: amplifier-structure amplifier-postlayout-long amplifier-layout-png
amplifier-structure: amplifier-layout
	$(PY) -m cpelab.signoff amplifier structure

amplifier-postlayout-long: venv
	$(PY) -m blocks.amplifier.postlayout --long

amplifier-layout-png: venv
	$(PY) -m blocks.amplifier.placement --png
