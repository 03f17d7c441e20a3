# Timing repair after the clock tree

# Read the constraints again, so that the port budgets count from the built tree
set ::clock_tree_built 1
source $::env(HOLDPLL_SDC)

# Repair setup and hold, then legalise
repair_timing_helper
source [file join [file dirname [info script]] tie_padding.tcl]
detailed_placement
check_placement -verbose
