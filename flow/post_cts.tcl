# SDC_FILE is unset at this stage, so the constraints come under a name of their own
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
