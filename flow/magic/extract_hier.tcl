# extract_hier.tcl - Magic extraction for LVS keeping the hierarchy: the kit's standard cells stay
# subcircuits (netgen then compares each hd cell with the kit's own SPICE of it, and the top cell
# with the cells as matched subcircuits: the way the kit's netgen setup compares hd designs).
#
#   cd WORKDIR && CELL=chop_div GDS=/abs/path/x.gds \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc /abs/path/flow/magic/extract_hier.tcl
drc off
gds read $env(GDS)
load $env(CELL)
select top cell
port makeall
extract all
ext2spice lvs
ext2spice -o $env(CELL).spice
quit -noprompt
