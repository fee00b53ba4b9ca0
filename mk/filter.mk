# Issue 13 phase A: the order-1.5 low-pass filter (blocks/filter/).  Included by the top-level Makefile.
#   make filter-design   component values from the element's measured Ca (blocks/filter/design.py)
#   make filter-short    short datasheet (tt 27 C, hh -40 C, ll 85 C; CI form): build/filter/datasheet/
#   make filter-long     long datasheet (7 corners x -40/27/85 C): blocks/filter/datasheet.md, plots/
# Both datasheet forms run the mismatch (30 samples), THD and noise benches and exit non-zero if a
# flt_* limit row of spec/spec.yaml fails.
.PHONY: filter-design filter-short filter-long
all: filter-long

filter-design: venv
	$(PY) -m blocks.filter.design

filter-short: venv
	$(PY) -m blocks.filter.datasheet

filter-long: venv
	$(PY) -m blocks.filter.datasheet --long

# Lab 07 grader: `make lab07` grades the stub (fails); SUBMISSION=reference or a folder.
.PHONY: lab07
lab07: venv
	$(PY) -m pytest labs/07 -q $(if $(SUBMISSION),--submission $(SUBMISSION))
