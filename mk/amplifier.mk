# Release 4a: the chopper instrumentation amplifier (blocks/amplifier/).  Included by the Makefile.
#   make amp-schematic   regenerate blocks/amplifier/chopper_ia.sch/.sym from blocks/amplifier/design.py
#   make amp-netlist     xschem netlist into build/amplifier/netlist/
#   make amp-short       short-form datasheet (the CI form): build/amplifier/datasheet/
#   make amp-long        long-form datasheet: blocks/amplifier/datasheet.md and plots/
# Both datasheet forms exit non-zero when an amplifier limit row fails.
.PHONY: amp-schematic amp-netlist amp-short amp-long
all: amp-long

amp-schematic: venv
	$(PY) -m blocks.amplifier.design

amp-netlist: venv
	$(PY) -c "from blocks.amplifier import benches; print(benches.amp_netlist())"

amp-short: amp-netlist
	$(PY) -m blocks.amplifier.datasheet

amp-long: amp-netlist
	$(PY) -m blocks.amplifier.datasheet --long
