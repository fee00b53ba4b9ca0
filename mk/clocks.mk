# Release 4b/4c clock extras (blocks/clocks/).  Included by the top-level Makefile; the common
# targets come from its patterns:
#   make clocks           long form: shifter over 135 conditions, power-up over corners, chop_clk at
#                         transistor level over one chop period (tt, ss -40 C, ff 85 C; cached in
#                         build/clocks/results/, 11-25 min each), fast model against it per corner:
#                         blocks/clocks/datasheet.md and plots/
#   make clocks-short     CI form (tt + two extremes, fast divider): build/clocks/datasheet/
#   make clocks-signoff   level shifter cell ls_1v8_3v3: Magic + KLayout DRC, LVS, guard-ring structure
#   make clocks-layout / clocks-drc / clocks-lvs   one step (build/clocks/layout/)
# Extras here:
#   make clocks-netlist   yosys divider (hd cells) + xschem netlists into build/clocks/
#   make clocks-test      the clock tests alone
# Needs yosys (with read_slang built in), xschem, ngspice (XSPICE), magic, netgen, klayout on PATH.
.PHONY: clocks-netlist clocks-long clocks-test

clocks-netlist: venv
	$(PY) -m blocks.clocks.schematic
	$(PY) -m blocks.clocks.synth
	$(PY) -c "from blocks.clocks import netlist; [print(netlist.netlist(c)) for c in netlist.CELLS]"

clocks clocks-short: clocks-netlist

clocks-long: clocks

clocks-test: venv
	$(PY) -m pytest tests/test_clocks_*.py -q -rfE --durations=10
