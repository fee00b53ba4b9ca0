# Element extras (blocks/element/).  Included by the top-level Makefile; the common targets
# (make element, element-short, element-signoff, element-pex, ...) come from the Makefile's patterns.
#   make element-netlist   schematic from the sizing, then xschem netlists (build/element/netlist/)
#   make element-long      = make element (long-form datasheet), the name the README used before
.PHONY: element-netlist element-long
element-netlist: venv
	$(PY) -m cpelab.blocks element netlist

element element-short: element-netlist

element-long: element
