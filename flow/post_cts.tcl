# Port delays follow the built tree, so the SDC is read again before timing repair. The flow
# has unset SDC_FILE by this stage.
set ::clock_tree_built 1
read_sdc $::env(GRISAR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
