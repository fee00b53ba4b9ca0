# Release 2: the element (reference/element/).  Included by the top-level Makefile.
#   make element-netlist   schematic from the sizing, then xschem netlists (build/element/netlist/)
#   make element-short     short-form datasheet (CI form, a few minutes): build/element/datasheet/
#   make element-long      long-form datasheet: reference/element/datasheet.md and plots/
# Both datasheet targets exit non-zero if any element limit row fails.
.PHONY: element-netlist element-short element-long
all: element-long

element-netlist: venv
	$(PY) -m cpelab.element_schematic
	$(PY) -m cpelab.netlist

element-short: element-netlist
	$(PY) -m cpelab.element_datasheet

element-long: element-netlist
	$(PY) -m cpelab.element_datasheet --long

# Lab 02 grader: `make lab02` grades the stub (fails); SUBMISSION=reference or a folder.
.PHONY: lab02
lab02: venv
	$(PY) -m pytest labs/02 -q $(if $(SUBMISSION),--submission $(SUBMISSION))
