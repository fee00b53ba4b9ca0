# pnr_hd.tcl - place and route a small sky130_fd_sc_hd netlist with OpenROAD (no macros).
#
#   cd WORKDIR && PDK_ROOT=/opt/pdk VERILOG=/abs/netlist.v TOP=chop_div DIE="0 0 40 40" \
#     CORE="5 5 35 35" PINS_H="clk rstb" PINS_V="ph1 ph2" OUT=/abs/out.def openroad -exit pnr_hd.tcl
#
# Floorplan on the unithd site, tap cells (tapvpwrvgnd_1 every 14 um and as row end caps, as a real row has them:
# the hd cells have no taps of their own), power rails on met1 (followpins) joined by met4 straps,
# global placement, detailed placement, fill, global + detailed route (TritonRoute), DEF out.
# Power nets: VPWR/VPB -> DVDD, VGND/VNB -> DVSS.
set hd $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
read_lef $hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $hd/lef/sky130_fd_sc_hd.lef
read_liberty $hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $env(VERILOG)
link_design $env(TOP)

add_global_connection -net DVDD -pin_pattern {^VPWR$} -power
add_global_connection -net DVDD -pin_pattern {^VPB$}
add_global_connection -net DVSS -pin_pattern {^VGND$} -ground
add_global_connection -net DVSS -pin_pattern {^VNB$}
set_voltage_domain -power DVDD -ground DVSS

initialize_floorplan -die_area $env(DIE) -core_area $env(CORE) -site unithd

foreach {layer dir off pitch} {li1 X 0.23 0.46 li1 Y 0.17 0.34 met1 X 0.17 0.34 met1 Y 0.17 0.34
                                met2 X 0.23 0.46 met2 Y 0.23 0.46 met3 X 0.34 0.68 met3 Y 0.34 0.68
                                met4 X 0.46 0.92 met4 Y 0.46 0.92} {
    if {$dir eq "X"} { make_tracks $layer -x_offset $off -x_pitch $pitch -y_offset $off -y_pitch $pitch }
}
tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1 -endcap_master sky130_fd_sc_hd__tapvpwrvgnd_1
global_connect

define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 20.0 -offset 4.0
add_pdn_connect -grid core -layers {met1 met4}
pdngen

if {[info exists env(PIN_PLACES)]} {
    foreach {p x y} $env(PIN_PLACES) { place_pin -pin_name $p -layer met3 -location [list $x $y] -pin_size {0.8 0.4} }
} else {
    place_pins -hor_layers met3 -ver_layers met2 -min_distance 2
}
global_placement -density 0.45 -skip_initial_place
# one site of padding each side: without it a tap cell beside an xnor2 left nsdm 0.26 um apart
# (nsdm.1, 0.38 um) in the kit KLayout deck
set_placement_padding -global -left 1 -right 1
detailed_placement
filler_placement {sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8}
check_placement -verbose
set_routing_layers -signal met1-met3
global_route
detailed_route -output_drc $env(OUT).drc.rpt
write_def $env(OUT)
