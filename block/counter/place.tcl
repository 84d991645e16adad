# Counter placement

source [file join [file dirname [info script]] common.tcl]

read_libraries
read_db [file join $build floorplan.odb]

# Place the gated logic within its region. Timing-driven placement is left off because it fails with regions.
global_placement -skip_io -density [expr {$gated_utilisation + 0.1}]
detailed_placement
check_placement -verbose

write_db [file join $build place.odb]
puts "place: wrote [file join $build place.odb]"
