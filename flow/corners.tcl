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

# Find clk_en's arrival after the clk312 rising edge that launches it
# A path end lives only until the next search, so each arrival is read at once.
set clk_en_arrivals {}
foreach delay {max min} {
  set found [find_timing_paths -path_delay $delay -to [get_ports clk_en] -group_path_count 1 -endpoint_path_count 1]
  if {[llength $found] != 1} { error "clk_en has [llength $found] $delay paths, not one" }
  lappend clk_en_arrivals [[[lindex $found 0] path] arrival]
}
lassign $clk_en_arrivals clk_en_latest clk_en_earliest

# Find the latest and earliest arrival of each group of enables after its word clock edge
proc arrivals {ports} {
  set late {}
  set early {}
  foreach port $ports {
    foreach delay {max min} {
      set found [find_timing_paths -path_delay $delay -to $port -group_path_count 1 -endpoint_path_count 1]
      if {[llength $found] != 1} { error "[get_full_name $port] has [llength $found] $delay paths, not one" }
      set time [[[lindex $found 0] path] arrival]
      if {$delay eq "max"} { lappend late $time } else { lappend early $time }
    }
  }
  return [list $late $early]
}

set enables [get_ports {en_pu_b[*] en_pd[*]}]
if {[llength $enables] != 34} { error "the enables have [llength $enables] ports, not 34" }
lassign [arrivals $enables] enable_late enable_early
lassign [arrivals [get_ports en_load]] en_load_late en_load_early
set pre_en_ports [get_ports {pre_en[*]}]
if {[llength $pre_en_ports] != 17} { error "pre_en has [llength $pre_en_ports] ports, not 17" }
lassign [arrivals $pre_en_ports] pre_en_late pre_en_early

# The spread is that of the latest arrivals, all at the same derate.
set enable_spread [expr {[tcl::mathfunc::max {*}$enable_late] - [tcl::mathfunc::min {*}$enable_late]}]

# Write the report
set out [open $report.tmp w]
puts $out "corner $corner"
puts $out "registers $registers"
puts $out "clocked_registers $clocked"
puts $out "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $out "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts $out "d8_earliest_ns [sta::format_time [tcl::mathfunc::min {*}$earliest] 4]"
puts $out "d8_latest_ns [sta::format_time [tcl::mathfunc::max {*}$latest] 4]"
puts $out "clk_en_earliest_ns [sta::format_time $clk_en_earliest 4]"
puts $out "clk_en_latest_ns [sta::format_time $clk_en_latest 4]"
puts $out "enable_earliest_ns [sta::format_time [tcl::mathfunc::min {*}$enable_early] 4]"
puts $out "enable_latest_ns [sta::format_time [tcl::mathfunc::max {*}$enable_late] 4]"
puts $out "enable_spread_ns [sta::format_time $enable_spread 4]"
puts $out "en_load_earliest_ns [sta::format_time [tcl::mathfunc::min {*}$en_load_early] 4]"
puts $out "en_load_latest_ns [sta::format_time [tcl::mathfunc::max {*}$en_load_late] 4]"
puts $out "pre_en_earliest_ns [sta::format_time [tcl::mathfunc::min {*}$pre_en_early] 4]"
puts $out "pre_en_latest_ns [sta::format_time [tcl::mathfunc::max {*}$pre_en_late] 4]"
close $out
file rename -force $report.tmp $report

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
