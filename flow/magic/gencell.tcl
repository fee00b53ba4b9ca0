# gencell.tcl - generate device cells with the kit's parameterised generators (magic::gencell).
#
#   cd WORKDIR && DEVICES=/abs/path/devices.txt OUTDIR=/abs/path/devices \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc /abs/path/flow/magic/gencell.tcl
#
# DEVICES: one device per line, "cellname generator param value param value ...", e.g.
#   dev_C1_nf19 sky130_fd_pr__nfet_g5v0d10v5 w 19.97 l 20.00 nf 19 guard 1 botc 0
# ('#' lines are comments).  Writes OUTDIR/<cellname>.gds per line.
drc off
set fp [open $env(DEVICES) r]
set lines [split [read $fp] "\n"]
close $fp
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} { continue }
    set name [lindex $line 0]
    set gen [lindex $line 1]
    set params [lrange $line 2 end]
    cellname create $name
    load $name
    box 0 0 0 0
    magic::gencell sky130::$gen x {*}$params
    select top cell
    gds write [file join $env(OUTDIR) $name.gds]
}
quit -noprompt
