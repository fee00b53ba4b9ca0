# Issue 12 (first part): the amplifier cell's layout and sign-off (blocks/amplifier/placement.py,
# blocks/amplifier/signoff.py, blocks/amplifier/postlayout.py).  Included by the Makefile.
#   make amp-layout       GDS into build/amplifier/layout/ (devices from Magic's generators)
#   make amp-drc / amp-lvs / amp-structure   one sign-off step on that GDS
#   make amp-signoff      Magic + KLayout DRC, LVS, structure, C-only PEX: build/amplifier/layout/signoff.txt
#   make amp-postlayout   post-layout rows, CI form: build/amplifier/postlayout/postlayout.md
#   make amp-postlayout-long   long form (pre and post side by side, 30 seeds): blocks/amplifier/postlayout.md
#   make amp-postlayout-rc     long form on the R+C extraction (not committed; build/)
# (When blocks/amplifier/block.py declares flow=blocks.amplifier.signoff.FLOW, the Makefile's
# pattern targets amplifier-signoff ... do the same.)
.PHONY: amp-layout amp-drc amp-lvs amp-structure amp-signoff amp-postlayout amp-postlayout-long amp-postlayout-rc
all: amp-signoff

amp-layout: venv
	$(PY) -m blocks.amplifier.signoff build

amp-drc: amp-layout
	$(PY) -m blocks.amplifier.signoff drc

amp-lvs: amp-layout
	$(PY) -m blocks.amplifier.signoff lvs

amp-structure: amp-layout
	$(PY) -m blocks.amplifier.signoff structure

amp-signoff: venv
	$(PY) -m blocks.amplifier.signoff signoff --pex c

amp-postlayout: venv
	$(PY) -m blocks.amplifier.postlayout

amp-postlayout-long: venv
	$(PY) -m blocks.amplifier.postlayout --long

amp-postlayout-rc: venv
	$(PY) -m blocks.amplifier.postlayout --rc
