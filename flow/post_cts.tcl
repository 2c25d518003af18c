# Port budgets count from the built tree: read the SDC again, then repair
set ::clock_tree_built 1
source $::env(LUZROT_SDC)
repair_timing_helper
source [file join [file dirname [info script]] pad_tie.tcl]
detailed_placement
check_placement -verbose
