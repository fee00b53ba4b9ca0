# lvs.tcl - netgen LVS of an extracted netlist against the schematic netlist, kit setup.
#
#   cd WORKDIR && CELL=cpe_element LAYOUT=/abs/lay.spice SCHEMATIC=/abs/sch.spice \
#     SETUP=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl REPORT=lvs_report.txt \
#     netgen -batch source /abs/path/flow/netgen/lvs.tcl
#
# netgen exits 0 on a mismatch: read the report ("Circuits match uniquely", no "Property errors",
# no pin-matching failure; cpelab.signoff.lvs parses it and also compares device counts and sizes
# per model itself, which netgen's parallel/series merging does not).
lvs "$env(LAYOUT) $env(CELL)" "$env(SCHEMATIC) $env(CELL)" $env(SETUP) $env(REPORT)
quit
