foreach name {GRISAR_VCD GRISAR_SCOPE} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
source [file join [file dirname [info script]] routed.tcl]

# ACTIVITY
read_vcd -scope $::env(GRISAR_SCOPE) $::env(GRISAR_VCD)
report_activity_annotation

report_power -digits 6 > $::env(GRISAR_REPORTS)/power.rpt
