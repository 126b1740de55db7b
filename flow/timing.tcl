# one corner's Liberty alone in the session, as sign-off times it
set corner $::env(SEQ_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# check_setup returns 1 when it finds nothing to warn about
if { ![check_setup -verbose] } {
  error "unconstrained or unclocked paths at the $corner corner"
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

# a session with no timed path reports an infinite slack
set setup [worst_slack -max]
set hold [worst_slack -min]
if { abs($setup) > 1e3 || abs($hold) > 1e3 } {
  error "no timed path at the $corner corner"
}
puts [format "%s corner: setup slack %.4f ns, hold slack %.4f ns" $corner $setup $hold]

set out [open $::env(OBJECTS_DIR)/slack_$corner.tcl w]
puts $out [list set setup_slack($corner) $setup]
puts $out [list set hold_slack($corner) $hold]
close $out
