# flatten.tcl - prologue sourced by extract.tcl and pex.tcl (not run alone).
# Reads $env(GDS), flattens the top cell $env(CELL) in place and, if the layout declares no pins
# itself (no label on a pin-purpose layer, xx/16), makes its labels ports, so that extraction sees
# one flat cell with the pins named by the labels.  A layout with pin shapes keeps its other labels
# as plain net names (an internal net such as the element's PW stays internal).
drc off
gds read $env(GDS)
load $env(CELL)
select top cell
flatten $env(CELL)_flat
load $env(CELL)_flat
cellname delete $env(CELL)
cellname rename $env(CELL)_flat $env(CELL)
load $env(CELL)
select top cell
if {[port first] < 0} {
    port makeall
}
