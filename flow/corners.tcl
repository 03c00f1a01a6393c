# Routed tx_core at one corner
set corner $::env(TX_CORE_CORNER)
set report $::env(REPORTS_DIR)/corner_$corner.rpt
file delete -force $report

# Load the corner
# Each corner gets a session of its own, because a session of several mixes the word clock's
# latency over the corners.
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
source $::env(TX_CORE_SDC)

# Check every register is clocked
set registers [llength [all_registers -cells]]
set clocked [llength [all_registers -cells -clock [all_clocks]]]

# Find the d8 window from the falling edge of clk312
set fall [lindex [[get_clocks clk312] waveform] 1]
set period [[get_clocks clk312] period]
set latest {}
foreach path_end [find_timing_paths -path_delay max -to [get_ports d8*] -group_path_count 100 -endpoint_path_count 1] {
  lappend latest [expr {[[$path_end path] arrival] - $fall}]
}
set earliest {}
foreach path_end [find_timing_paths -path_delay min -to [get_ports d8*] -group_path_count 100 -endpoint_path_count 1] {
  lappend earliest [expr {[[$path_end path] arrival] - $fall}]
}
if {[llength $latest] != 8 || [llength $earliest] != 8} {
  error "d8 has [llength $latest] late and [llength $earliest] early paths, not 8 each"
}
foreach time [concat $latest $earliest] {
  if {$time <= 0 || $time >= $period} { error "a d8 arrival lies outside the period after the falling edge" }
}

# Write the report
set out [open $report.tmp w]
puts $out "corner $corner"
puts $out "registers $registers"
puts $out "clocked_registers $clocked"
puts $out "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $out "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts $out "d8_earliest_ns [sta::format_time [tcl::mathfunc::min {*}$earliest] 4]"
puts $out "d8_latest_ns [sta::format_time [tcl::mathfunc::max {*}$latest] 4]"
close $out
file rename -force $report.tmp $report

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
