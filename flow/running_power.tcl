# Running power of the routed tx_core

# Load the routed netlist
source [file join [file dirname [info script]] routed_power_load.tcl]

set clk312_period [get_property [get_clocks clk312] period]
set word_period [get_property [get_clocks word] period]

# Find the clock gates
set latches [all_registers -cells -level_sensitive]
set enables [get_pins -of_objects $latches -filter "direction == output"]
if {[llength $latches] != 2} {
  error "expected the two clock gate latches, found [llength $latches]"
}

# Hold both gates open
set_power_activity -pins $enables -activity 0 -duty 1

# Hold the register bus, payload and cmp_out still, out of reset
# The generator sends PRBS, so the payload port is not selected, and no search runs.
set_power_activity -input -activity 0 -duty 0
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1

# Receive PRBS words into the checker
set_power_activity -input_ports [get_ports rx_word*] -density [expr {0.5 / $word_period}] -duty 0.5

# Set the data registers to PRBS activity
# OpenSTA starts every register output at no activity and the generator's state feeds only
# itself, so its loop would stay still. A PRBS bit changes with probability one half at each
# load, so each data register gets 0.5 transitions per load of its own clock.
proc data_pins {pattern} {
  set cells {}
  foreach register [all_registers -cells -edge_triggered] {
    if {[regexp "^$pattern" [get_full_name $register]]} { lappend cells $register }
  }
  if {[llength $cells] == 0} { error "no registers match $pattern" }
  return [get_pins -of_objects $cells -filter "direction == output"]
}
set word_data [concat [data_pins {u_prbs_gen\.}] [data_pins {word\[}] [data_pins {u_gearbox\.hold\[}] \
                 [data_pins {u_prbs_chk\.word\[}] [data_pins {u_prbs_chk\.history\[}]]
set d8_data [data_pins {u_gearbox\.d8\[}]
set_power_activity -pins $word_data -density [expr {0.5 / $word_period}] -duty 0.5
set_power_activity -pins $d8_data -density [expr {0.5 / $clk312_period}] -duty 0.5

# Toggle the gearbox phase every clk312 cycle
set_power_activity -pins [data_pins {u_gearbox\.phase}] -density [expr {1.0 / $clk312_period}] -duty 0.5

# Count the tracking interval
# The counter advances every word clock, so bit k toggles once in 2^k word clocks.
set interval [data_pins {u_bringup\.interval\[}]
foreach pin $interval {
  if {![regexp {interval\[(\d+)\]} [get_full_name $pin] -> bit]} {
    error "cannot read the bit of [get_full_name $pin]"
  }
  set_power_activity -pins $pin -density [expr {1.0 / ($word_period * (1 << $bit))}] -duty 0.5
}
puts "running: [llength $word_data] word clock data pins, [llength $d8_data] d8 pins, [llength $interval] interval bits"

# Cap the propagated activity at the zero-delay rate
# OpenSTA adds up the input densities of every gate, so the generator's and checker's XOR trees
# reach several transitions per word clock, as if every input change made its own glitch. A net
# with probability p of being high, on data that is new each cycle, changes 2p(1 - p) times per
# cycle of its clock domain, so every net above that rate is set to it. Clock nets and the pins
# set above keep their rates, since the phase and the counter's low bits change more often than
# random data. Capping only lowers the nets behind, so the passes end once none is above.
proc over_cap {} {
  set over {}
  foreach pin [get_pins -hierarchical * -filter "direction == output"] {
    if {[llength [get_property $pin clocks]] > 0} { continue }
    set domains [get_property $pin clock_domains]
    if {[llength $domains] == 0} { continue }
    set period [get_property [lindex $domains 0] period]
    foreach clock $domains { set period [expr {min($period, [get_property $clock period])}] }
    lassign [get_property $pin activity] density duty origin
    if {$origin eq "user"} { continue }
    set cap [expr {2.0 * $duty * (1.0 - $duty) / $period}]
    if {$density * 1e-9 > 1.001 * $cap} { lappend over [list $pin $cap $duty] }
  }
  return $over
}
set raw [sta::design_power [sta::cmd_scene]]
puts "uncapped: total [lindex $raw 3] W, leakage [lindex $raw 2] W"
for {set pass 1} {1} {incr pass} {
  set over [over_cap]
  if {[llength $over] == 0} { break }
  if {$pass > 4} { error "[llength $over] nets stay above the zero-delay rate after four passes" }
  foreach entry $over {
    lassign $entry pin cap duty
    set_power_activity -pins $pin -density $cap -duty $duty
  }
  puts "running: pass $pass capped [llength $over] nets"
}

# List every pin's power groups for the repeated groups' share
if {[info exists ::env(TX_CORE_POWER_DEBUG)]} { sta::set_debug power 2 }
report_power -digits 4
