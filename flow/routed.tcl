foreach name {GRISAR_LIB GRISAR_ODB GRISAR_SDC GRISAR_RCX GRISAR_REPORTS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}

read_liberty $::env(GRISAR_LIB)
read_db $::env(GRISAR_ODB)

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(GRISAR_RCX)

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(GRISAR_SDC)
set_propagated_clock [all_clocks]
