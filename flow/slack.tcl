source [file join [file dirname [info script]] routed.tcl]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORTS
check_setup -verbose
report_checks -path_delay max -group_path_count 1 -digits 4 -fields {slew cap input_pins} \
  > $::env(GRISAR_REPORTS)/setup.rpt
report_checks -path_delay min -group_path_count 1 -digits 4 -fields {slew cap input_pins} \
  > $::env(GRISAR_REPORTS)/hold.rpt
