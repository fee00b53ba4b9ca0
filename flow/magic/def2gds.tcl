# def2gds.tcl - a routed DEF of kit standard cells to GDS: the cells are read from the kit's own
# GDS ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds), instantiated by the DEF, not copied by hand.
#
#   cd WORKDIR && DEF=/abs/x.def TOP=chop_div OUTGDS=/abs/x.gds \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc def2gds.tcl
drc off
set hd $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
gds readonly true
gds rescale false
gds read $hd/gds/sky130_fd_sc_hd.gds
lef read $hd/techlef/sky130_fd_sc_hd__nom.tlef
def read $env(DEF)
load $env(TOP)
select top cell
puts "DEF bounding box: [box values]"
gds write $env(OUTGDS)
quit -noprompt
