# drc.tcl - Magic DRC of one cell with the full rule deck (drc(full): the fast style hides LU.2).
#
#   cd WORKDIR && CELL=cpe_element GDS=/abs/path/x.gds \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc /abs/path/flow/magic/drc.tcl
#
# Environment: CELL (top cell), GDS (absolute path).  Writes drc_why.txt (rule: count) in the
# current folder and prints "DRCCOUNT n".  Magic exits 0 whatever it finds: read the count
# (cpelab.signoff.drc does).
drc off
gds read $env(GDS)
load $env(CELL)
select top cell
drc style drc(full)
drc euclidean on
drc on
drc check
drc catchup
set n [drc list count total]
puts "DRCCOUNT $n"
set fp [open drc_why.txt w]
foreach {why boxes} [drc listall why] { puts $fp "$why: [llength $boxes]" }
close $fp
quit -noprompt
