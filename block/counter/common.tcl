# Counter flow paths and helpers

set block_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $block_dir]]
source [file join $block_dir config.tcl]
source [file join $block_dir floor.tcl]

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set kit_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set tech_lef [file join $kit_dir techlef sky130_fd_sc_hd__nom.tlef]
set kit_lef [file join $kit_dir lef sky130_fd_sc_hd.lef]
set build [expr {[info exists ::env(BLOCK_BUILD)] ? $::env(BLOCK_BUILD) : [file join $root build block counter]}]
set outputs [file dirname $build]
file mkdir $build

# Read the kit's technology and cells, then gusset's site and cells
proc read_libraries {} {
    global tech_lef kit_lef kit_dir root
    read_lef $tech_lef
    read_lef $kit_lef
    read_lef [file join $root lef gusset_switch.lef]
    foreach lef [lsort [glob [file join $root lef gusset__*.lef]]] {
        if {![string match *slice* $lef]} {
            read_lef $lef
        }
    }
    read_liberty [file join $kit_dir lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    read_liberty [file join $root lib gusset__tt_025C_1v80.lib]
}

# Convert micrometres to database units, and back
proc dbu {um} {
    return [expr {round($um * [[ord::get_db_block] getDefUnits])}]
}

proc um {dbu} {
    return [expr {double($dbu) / [[ord::get_db_block] getDefUnits]}]
}

# Gated instances: the low-Vt logic that synthesis placed in the next-state module
proc gated_instances {} {
    global gated_masters
    set found {}
    foreach inst [[ord::get_db_block] getInsts] {
        if {[lsearch -exact $gated_masters [[$inst getMaster] getName]] >= 0} {
            lappend found $inst
        }
    }
    return $found
}

# Route the signals on met1 to met4 into the build folder, and stop if a violation is left
proc route_signals {step} {
    global build
    set_routing_layers -signal met1-met4
    global_route -congestion_iterations 50
    detailed_route -output_drc [file join $build route_drc.rpt] -verbose 0
    set violations [detailed_route_num_drvs]
    if {$violations > 0} {
        error "$step: $violations violations left after detailed routing"
    }
}
