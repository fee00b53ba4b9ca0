# Release 4b: the chopper's clocks (blocks/clocks/).  Included by the top-level Makefile.
#   make clocks-netlist  yosys divider (hd cells) + xschem netlists into build/clocks/
#   make clocks-short    short form (CI set: tt + two extremes, fast divider): build/clocks/datasheet/
#   make clocks-long     long form: shifter over 135 conditions, power-up over corners, chop_clk fully
#                        at transistor level over one chop period (about 15-25 min per corner, 3 in
#                        parallel): blocks/clocks/datasheet.md and plots/
#   make clocks-test     the clock tests alone
# Needs yosys (with read_slang built in), xschem and ngspice (XSPICE) on PATH; no extra packages.
.PHONY: clocks-netlist clocks-short clocks-long clocks-test
all: clocks-long

clocks-netlist: venv
	$(PY) -m blocks.clocks.schematic
	$(PY) -m blocks.clocks.synth
	$(PY) -c "from blocks.clocks import netlist; [print(netlist.netlist(c)) for c in netlist.CELLS]"

clocks-short: clocks-netlist
	$(PY) -m blocks.clocks.datasheet

clocks-long: clocks-netlist
	$(PY) -m blocks.clocks.datasheet --long

clocks-test: venv
	$(PY) -m pytest tests/test_clocks_*.py -q -rfE --durations=10
