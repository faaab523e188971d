# Bank placement and routing

foreach name {JOLK_TECH_LEF JOLK_CELL_LEF JOLK_VERILOG JOLK_DEF JOLK_LEF} {
    if {![info exists ::env($name)]} {
        puts stderr "place_route: $name is not set"
        exit 1
    }
}
set_thread_count 1

# Read the kit and the netlist
read_lef $::env(JOLK_TECH_LEF)
read_lef $::env(JOLK_CELL_LEF)
read_verilog $::env(JOLK_VERILOG)
link_design jolk_regbank8

# Fix the die and the rows
initialize_floorplan -die_area {0 0 40.02 40.8} -core_area {4.6 5.44 35.42 35.36} -site unithd
make_tracks

# Place the taps
tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1

# Tie the rails and wells
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect

# Build the rails
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins {met4}
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 13.8 -offset 5.0 -extend_to_boundary
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# Put the pins on their sides
set inputs {CLK EN RESET_B D0 D1 D2 D3 D4 D5 D6 D7}
set outputs {Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7}
set_io_pin_constraint -pin_names $inputs -region left:*
set_io_pin_constraint -pin_names $outputs -region right:*
place_pins -hor_layers met3 -ver_layers met2 -min_distance 1.36

# Place the cells
global_placement -density 0.45
detailed_placement
check_placement -verbose

# Fill the rows, because a cell's well reaches the nearest tap only through the cells beside it
filler_placement sky130_fd_sc_hd__fill_*

# Route
set_routing_layers -signal met1-met4
global_route
detailed_route -verbose 0
puts "place_route: routing violations [detailed_route_num_drvs]"

# Write the layout and its abstract
write_def $::env(JOLK_DEF)
write_abstract_lef $::env(JOLK_LEF)
