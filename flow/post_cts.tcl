set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

# estimate again, because the SDC sets the output loads
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
