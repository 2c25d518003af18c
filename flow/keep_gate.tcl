# The clock gate stays as drawn in the RTL: no resizing, no removal
set gate [get_cells clock_gate]
if {[llength $gate] != 1} { error "keep_gate: no instance clock_gate" }
set_dont_touch $gate
