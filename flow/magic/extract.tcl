# extract.tcl - Magic extraction of one flattened cell for LVS (no parasitics).
#
#   cd WORKDIR && CELL=cpe_element GDS=/abs/path/x.gds \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc /abs/path/flow/magic/extract.tcl
#
# Environment: CELL, GDS.  Writes $CELL.ext and $CELL.spice (ext2spice lvs) in the current
# folder.  Run it in a separate Magic process from device generation (same-run extraction lost
# the devices, kit-notes).
source [file join [file dirname [info script]] flatten.tcl]
extract all
ext2spice lvs
ext2spice -o $env(CELL).spice
quit -noprompt
