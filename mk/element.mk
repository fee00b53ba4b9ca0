# Release 2: the element (reference/element/).  Included by the top-level Makefile.
#   make element-netlist   schematic from the sizing, then xschem netlists (build/element/netlist/)
#   make element-short     short-form datasheet (CI form, a few minutes): build/element/datasheet/
#   make element-long      long-form datasheet: reference/element/datasheet.md and plots/
#   make element-pex       post-extraction figures only (layout, LVS, C-only PEX, benches at tt 27 C,
#                          hh -40 C, ll 85 C, every element row judged): build/element/postlayout/
#   make element-pex-long  the same with R+C PEX as well (about 3 min more)
# Both datasheet forms include the post-extraction section (short: C-only PEX; long: C-only and R+C)
# and exit non-zero if any element limit row fails, before or after extraction.
.PHONY: element-netlist element-short element-long element-pex element-pex-long
all: element-long

element-netlist: venv
	$(PY) -m cpelab.element_schematic
	$(PY) -m cpelab.netlist

element-short: element-netlist
	$(PY) -m cpelab.element_datasheet

element-long: element-netlist
	$(PY) -m cpelab.element_datasheet --long

element-pex: element-netlist
	$(PY) -m cpelab.element_postlayout

element-pex-long: element-netlist
	$(PY) -m cpelab.element_postlayout --rc

# Lab 02 grader: `make lab02` grades the stub (fails); SUBMISSION=reference or a folder.
.PHONY: lab02
lab02: venv
	$(PY) -m pytest labs/02 -q $(if $(SUBMISSION),--submission $(SUBMISSION))
