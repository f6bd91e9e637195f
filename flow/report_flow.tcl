# CORNERS
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)

# DESIGN
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# SLACK
set setup {}
set hold {}
foreach corner {slow fast} {
  lappend setup [sta::worst_slack -max -corner $corner]
  lappend hold [sta::worst_slack -min -corner $corner]
}
report_checks -path_delay min_max -corner slow -format full_clock_expanded > $::env(REPORTS)/timing_slow.rpt
report_checks -path_delay min_max -corner fast -format full_clock_expanded > $::env(REPORTS)/timing_fast.rpt

# ANTENNA
set antenna_nets [check_antennas]

puts "figure setup_slack_ns [format %.4f [tcl::mathfunc::min {*}$setup]]"
puts "figure hold_slack_ns [format %.4f [tcl::mathfunc::min {*}$hold]]"
puts "figure antenna_nets $antenna_nets"
