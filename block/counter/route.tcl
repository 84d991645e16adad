# Counter routing and fill

source [file join [file dirname [info script]] common.tcl]

read_libraries
read_db [file join $build place.odb]
set block [ord::get_db_block]
set threads [expr {[info exists ::env(THREADS)] ? $::env(THREADS) : 2}]
set_thread_count $threads

# Route the signals on met1 to met4
set_routing_layers -signal met1-met4
global_route -congestion_iterations 50
detailed_route -output_drc [file join $build route_drc.rpt] -verbose 0
set violations [detailed_route_num_drvs]
if {$violations > 0} {
    error "route: $violations violations left after detailed routing"
}

# Fill every row with gusset fill and keep it only in the region, then fill every row with the kit's fill and
# keep that only outside. filler_placement has no region option and does not see fill that it placed before.
set region [$block findRegion GATED]
set boundary [lindex [$region getBoundaries] 0]
set region_bottom [$boundary yMin]
set region_top [$boundary yMax]

proc keep_fill {prefix inside} {
    global block region_bottom region_top
    foreach inst [$block getInsts] {
        if {[string match ${prefix}* [$inst getName]]} {
            set y [lindex [$inst getOrigin] 1]
            if {($y >= $region_bottom && $y < $region_top) != $inside} {
                odb::dbInst_destroy $inst
            }
        }
    }
}
filler_placement -prefix GATED_FILL_ $gusset_fill
keep_fill GATED_FILL_ 1
filler_placement -prefix FILL_ $kit_fill
keep_fill FILL_ 0

# Put the gated fill in the region, so that its VGND pin joins the virtual ground
set fill_count 0
foreach inst [$block getInsts] {
    if {[string match GATED_FILL_* [$inst getName]]} {
        $region addInst $inst
        incr fill_count
    }
}
global_connect -force
puts "route: $fill_count gusset fill cells in the gated rows"
check_placement -verbose

# Write the database, the DEF and the netlists
write_db [file join $build counter.odb]
write_def [file join $build counter.def]
write_verilog -include_pwr_gnd [file join $build counter_routed.v]
puts "route: wrote [file join $build counter.odb] and counter.def"
