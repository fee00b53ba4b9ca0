# Issue 14: the element on IHP SG13G2 (blocks/element_sg13g2/).  Included by the top-level Makefile.
#   make element-sg13g2-devices   kit benches -> blocks/element_sg13g2/device_data.json
#   make element-sg13g2-sizing    sizing.json (shared synthesis + device data), schematic, netlists
#   make element-sg13g2-signoff   layout (kit PCells), kit KLayout DRC (every table + extra rules), LVS
#   make element-sg13g2           long-form datasheet: blocks/element_sg13g2/datasheet.md and plots/
#   make element-sg13g2-short     datasheet without sign-off into build/element_sg13g2/
# Needs the kit under $(PDK_ROOT)/ihp-sg13g2 and ngspice (OSDI), xschem, klayout on PATH.
.PHONY: element-sg13g2 element-sg13g2-short element-sg13g2-devices element-sg13g2-sizing element-sg13g2-signoff
all: element-sg13g2

element-sg13g2-devices: venv
	$(PY) -m blocks.element_sg13g2.devices

element-sg13g2-sizing: venv
	$(PY) -m blocks.element_sg13g2.sizing
	$(PY) -m blocks.element_sg13g2.schematic

element-sg13g2-signoff: element-sg13g2-sizing
	$(PY) -m blocks.element_sg13g2.signoff

element-sg13g2: element-sg13g2-sizing
	$(PY) -m blocks.element_sg13g2.datasheet --write

element-sg13g2-short: element-sg13g2-sizing
	$(PY) -m blocks.element_sg13g2.datasheet --no-signoff
