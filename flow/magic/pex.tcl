# pex.tcl - parasitic extraction of one flattened cell: C-only or R+C.
#
#   cd WORKDIR && CELL=cpe_element GDS=/abs/path/x.gds MODE=c OUT=cpe_element_c.pex.spice \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc /abs/path/flow/magic/pex.tcl
#
# Environment: CELL, GDS, OUT (netlist file name, written in the current folder), MODE (c: ground
# and coupling capacitance; rc: also resistance, ext2sim + extresist), EXTRESIST_NETS (rc only,
# optional: space-separated nets to mesh; none given = every net, which on big supply planes
# takes Magic tens of minutes).
source [file join [file dirname [info script]] flatten.tcl]
set rc [expr {$env(MODE) eq "rc"}]
extract do capacitance
extract do coupling
if {$rc} { extract do resistance }
extract all
if {$rc} {
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    if {[info exists env(EXTRESIST_NETS)]} {
        foreach n $env(EXTRESIST_NETS) { extresist include $n }
    }
    extresist all
}
ext2spice lvs
ext2spice cthresh 0
if {$rc} { ext2spice extresist on }
ext2spice -o $env(OUT)
quit -noprompt
