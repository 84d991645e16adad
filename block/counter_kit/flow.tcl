# Kit-cell counter

source [file join [file dirname [file dirname [file normalize [info script]]]] counter common.tcl]
set build [file join $outputs counter_kit]
file mkdir $build
set netlist [expr {[info exists ::env(NETLIST)] ? $::env(NETLIST) : [file join $outputs counter counter_kit.v]}]
set threads [expr {[info exists ::env(THREADS)] ? $::env(THREADS) : 2}]
set_thread_count $threads
if {![info exists ::env(FLOW_HOME)]} {
    error "counter_kit: FLOW_HOME is not set"
}

# Share of the core that the cells fill, and the core's height over its width
set utilisation 50
set aspect 0.35

read_libraries
read_verilog $netlist
link_design counter
set block [ord::get_db_block]

# Make plain unithd rows and the routing tracks
initialize_floorplan -utilization $utilisation -aspect_ratio $aspect \
    -core_space [list $margin_y $margin_y $margin_x $margin_x] -site unithd
source [file join $::env(FLOW_HOME) platforms sky130hd make_tracks.tcl]
set core [$block getCoreArea]
puts [format "counter_kit: core %.2f by %.2f um, %d rows" [um [$core dx]] [um [$core dy]] [llength [$block getRows]]]

# Place the kit's tap at the kit's tap distance
tapcell -distance $tap_pitch -tapcell_master $kit_tap
set taps [llength [lsearch -all [lmap inst [$block getInsts] {[$inst getMaster] getName}] $kit_tap]]
puts "counter_kit: $taps taps"

# Connect every cell to the true rails and draw the followpins with met4 straps
add_global_connection -net VDD -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -pin_pattern {^VPB$}
add_global_connection -net VSS -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.60 -pitch 27.14 -offset 13.57
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# Place the pins and the cells
place_pins -hor_layers met3 -ver_layers met2
global_placement -skip_io -density [expr {$utilisation / 100.0 + 0.1}]
detailed_placement
check_placement -verbose

# Route the signals on met1 to met4
route_signals counter_kit
puts "counter_kit: routed with no violation"

# Fill the rows with the kit's fill
filler_placement $kit_fill
global_connect
check_placement -verbose

# Write the database and the DEF
write_db [file join $outputs counter_kit.odb]
write_def [file join $outputs counter_kit.def]
puts "counter_kit: wrote [file join $outputs counter_kit.odb] and counter_kit.def"
