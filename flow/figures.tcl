# violations that the detailed router left, kept in the routed database as markers
read_db $::env(RESULTS_DIR)/6_final.odb
set category [[ord::get_db_block] findMarkerCategory DRC]
if { $category == "NULL" } {
  error "the routed design holds no markers of the detailed router"
}
set violations [$category getMarkerCount]

# worst over the corners, each timed in its own session
set setup_worst {}
set hold_worst {}
foreach corner $::env(CORNERS) {
  source $::env(OBJECTS_DIR)/slack_$corner.tcl
  if { $setup_worst == {} || $setup_slack($corner) < $setup_worst } {
    set setup_worst $setup_slack($corner)
  }
  if { $hold_worst == {} || $hold_slack($corner) < $hold_worst } {
    set hold_worst $hold_slack($corner)
  }
}

puts "route_violations = $violations"
puts [format "setup_slack_ns = %.4f" $setup_worst]
puts [format "hold_slack_ns = %.4f" $hold_worst]
