# Idle power of the routed tx_core

# Load the routed netlist
source [file join [file dirname [info script]] routed_power_load.tcl]

# Find the clock gates
set latches [all_registers -cells -level_sensitive]
set enables [get_pins -of_objects $latches -filter "direction == output"]
set gates {}
foreach pin [get_pins -of_objects [get_nets -of_objects $enables] -filter "direction == input"] {
  set cell [get_cells -of_objects $pin]
  if {[lsearch -exact $latches $cell] < 0} { lappend gates $cell }
}
if {[llength $latches] != 2 || [llength $gates] != 2} {
  error "expected the two clock gates, found [llength $latches] latches driving [llength $gates] gates"
}

# Stop core_clock and gearbox_clock
# Case analysis on the enables crashes report_power in this OpenSTA, so the clocks are stopped at
# the gates' outputs and the enables are held low by their activity instead.
set_sense -type clock -stop_propagation [get_pins -of_objects $gates -filter "direction == output"]
set_power_activity -pins $enables -activity 0 -duty 0

# Hold every input still, out of reset
set_power_activity -input -activity 0
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1

# Still the registers behind the gates
# Only the divider and the wake registers see a clock in idle. The word register and the gearbox
# hold the zero word that the core left behind.
set running [get_cells {u_divider.* u_wake.*}]
set stopped {}
foreach register [all_registers -cells -edge_triggered] {
  if {[lsearch -exact $running $register] < 0} { lappend stopped $register }
}
set_power_activity -pins [get_pins -of_objects $stopped -filter "direction == output"] -activity 0
set_power_activity -pins [get_pins {word*/Q u_gearbox.hold*/Q u_gearbox.d8*/Q}] -activity 0 -duty 0
puts "idle: [llength $running] registers clocked, [llength $stopped] stopped behind the gates"

report_power
