# flatten.tcl - prologue sourced by extract.tcl and pex.tcl (not run alone).
# Reads $env(GDS), flattens the top cell $env(CELL) in place and makes its labels ports, so that
# extraction sees one flat cell with the pins named by the labels.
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
port makeall
