# Issue 14 extras: the element on IHP SG13G2 (blocks/element_sg13g2/).  Included by the top Makefile;
# the common targets come from its patterns: make element_sg13g2 (long-form datasheet with sign-off
# and post-extraction), element_sg13g2-short, element_sg13g2-signoff, -layout, -drc, -lvs, -pex.
#   make element_sg13g2-devices   kit characterisation benches -> blocks/element_sg13g2/device_data.json
#   make element_sg13g2-netlist   sizing.json (shared sizing + device data), schematic, netlist
# Needs the kit under $(PDK_ROOT)/ihp-sg13g2 and ngspice (OSDI), xschem, klayout, magic, netgen on PATH.
.PHONY: element_sg13g2-devices element_sg13g2-netlist

element_sg13g2-devices: venv
	$(PY) -m cpelab.blocks element_sg13g2 devices

element_sg13g2-netlist: venv
	$(PY) -m blocks.element_sg13g2.sizing
	$(PY) -m blocks.element_sg13g2.schematic

element_sg13g2 element_sg13g2-short element_sg13g2-signoff element_sg13g2-layout: element_sg13g2-netlist
