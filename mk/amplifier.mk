# Amplifier extras (blocks/amplifier/).  Included by the top-level Makefile; the common targets
# come from its patterns:
#   make amplifier         long-form datasheet: blocks/amplifier/datasheet.md + plots/
#   make amplifier-short   short-form datasheet (the CI form): build/amplifier/datasheet/
# Both exit non-zero when an amplifier limit row fails.  Extras:
#   make amplifier-schematic   regenerate chopper_ia.sch/.sym from blocks/amplifier/design.py
#   make amplifier-netlist     xschem netlists into build/amplifier/netlist/
.PHONY: amplifier-schematic amplifier-netlist
amplifier-schematic: venv
	$(PY) -m cpelab.blocks amplifier schematic

amplifier-netlist: venv
	$(PY) -m cpelab.blocks amplifier netlist

amplifier amplifier-short: amplifier-netlist
