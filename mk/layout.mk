# Release 3: the element's layout (cpelab/layout.py, cpelab/layout_flow.py).  Included by the Makefile.
#   make layout            generate devices (Magic gencell) + place/wire (klayout.db):
#                          build/element/layout/cpe_element.gds, bbox area in layout_info.txt
#   make layout-drc        Magic drc(full) + KLayout kit deck (feol, beol, offgrid); fails on any error
#   make layout-lvs        Magic extraction + netgen (kit setup) against the xschem netlist
#   make layout-pex        C-only parasitic extraction (CI form)   -> build/element/layout/pex_c/
#   make layout-pex-rc     R+C extraction (long form, slow)        -> build/element/layout/pex_rc/
#   make layout-signoff    all of the above (C-only PEX), summary in build/element/layout/signoff.txt
#   make lab03             grade a layout: make lab03 SUBMISSION=folder-with-cpe_element.gds
.PHONY: layout layout-drc layout-lvs layout-pex layout-pex-rc layout-signoff lab03
all: layout-signoff

layout: venv
	$(PY) -m cpelab.layout_flow build

layout-drc: layout
	$(PY) -m cpelab.layout_flow drc

layout-lvs: layout
	$(PY) -m cpelab.layout_flow lvs

layout-pex: layout
	$(PY) -m cpelab.layout_flow pex --pex c

layout-pex-rc: layout
	$(PY) -m cpelab.layout_flow pex --pex rc

layout-signoff: venv
	$(PY) -m cpelab.layout_flow signoff --pex c

lab03: venv
	$(PY) -m pytest labs/03 -q $(if $(SUBMISSION),--submission $(SUBMISSION))
