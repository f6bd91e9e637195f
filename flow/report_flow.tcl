# LIBRARIES
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    if {![file readable $library]} {
      error "library $library of corner $corner is missing"
    }
  }
}
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

# DESIGN
# The SDC carries the 5% derate (set_timing_derate), which applies to every corner.
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# SLACK AT EVERY CORNER
foreach corner $::env(CORNERS) {
  set setup($corner) [sta::worst_slack -max -corner $corner]
  set hold($corner) [sta::worst_slack -min -corner $corner]
  puts "corner $corner [file tail $::env([string toupper $corner]_LIB_FILES)]\
        setup [format %.4f $setup($corner)] hold [format %.4f $hold($corner)]"
}

# SLOWEST AND FASTEST
# The slow corner is the ss library with less setup slack, the fast corner
# the ff library with less hold slack.
set slow [expr {$setup(slow_hot) < $setup(slow_cold) ? "slow_hot" : "slow_cold"}]
set fast [expr {$hold(fast_hot) < $hold(fast_cold) ? "fast_hot" : "fast_cold"}]
foreach {role corner} [list slow $slow fast $fast] {
  puts "figure ${role}_corner $corner"
  report_checks -path_delay min_max -corner $corner -format full_clock_expanded > $::env(REPORTS_DIR)/timing_$role.rpt
}

# ANTENNA
set antenna_nets [check_antennas]

puts "figure setup_slack_ns [format %.4f [expr {min($setup($slow), $setup($fast))}]]"
puts "figure hold_slack_ns [format %.4f [expr {min($hold($slow), $hold($fast))}]]"
puts "figure antenna_nets $antenna_nets"
