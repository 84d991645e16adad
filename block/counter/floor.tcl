# Footer floor

# Footer count below which the gated cells exceed the rated block of any footer. Every footer of a four-row
# region stands in its inner row pair, and its VGND rails feed all four rows, so every gated cell counts.
proc footer_floor {gated_cells rated_cells} {
    if {![string is integer -strict $gated_cells] || $gated_cells < 0} {
        error "footer_floor: gated cell count '$gated_cells' is not a count"
    }
    if {![string is integer -strict $rated_cells] || $rated_cells < 1} {
        error "footer_floor: rated cell count '$rated_cells' is not a positive count"
    }
    return [expr {($gated_cells + $rated_cells - 1) / $rated_cells}]
}
