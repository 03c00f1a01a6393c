# tx_core timing
current_design tx_core

set period 3.2
set word_period [expr {2 * $period}]

# Clocks
create_clock -name clk312 -period $period [get_ports clk312]
create_generated_clock -name word -source [get_ports clk312] -divide_by 2 [get_pins u_divider.clk_word*/Q]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# An output gets 10 fF, about 50 um of wire and an input, unless its load is known below.
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]

# Budgets from the clocks' mean arrival at the registers
source /opt/signoff/sdc.tcl
set word_outside [at_mean_arrival word]
set clk312_outside [at_mean_arrival clk312]

# d8 into the serializer
# The serializer takes d8 on the clk312 rising edge at its own clock pin, which is aligned with the
# clk312 port, so these delays count from the port and leave the tree in the budget. The -max side
# asks for d8 within 1.22 ns of the falling edge, the latest launch that leaves the first level 20%
# of its 3.2 ns UI as setup at slow in the serializer bench, and the -min side keeps it from moving
# before that edge.
set d8 [get_ports d8*]
# A d8 bit drives one latch input of the first mux2, 3.4 fF at tt (cells/latch.spice), through up
# to 43.7 fF of drawn wire in the extracted serializer (d7), and clk_en 20.2 fF of wire to the
# retiming cell's 1.8 fF.
set_load 0.048 $d8
set_load 0.022 [get_ports clk_en]
set_output_delay -clock clk312 -max [expr {$period / 2 - 1.22}] $d8
set_output_delay -clock clk312 -min [expr {-$period / 2}] $d8

# Word clock inputs
# Registers of the chip's word clock logic launch them, so the budget leaves their clock to Q and
# the wires between the blocks.
set word_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*] payload[*] rx_word[*] cmp_out}]
set_input_delay {*}$word_outside -max [expr {0.2 * $word_period}] $word_inputs
set_input_delay {*}$word_outside -min 0 $word_inputs

# Word clock outputs
# Read data and status go to the chip's word clock logic, and the codes and calibration controls to
# the analog blocks, which use them only while they hold still. Each must settle a fifth of the word
# clock before the next edge. word_clock itself is the clock of that logic and carries only its load.
set outputs [get_ports {reg_rdata[*] payload_ready rx_lock rx_error rcode_* cal_* vref_en}]
set_output_delay {*}$word_outside -max [expr {0.2 * $word_period}] $outputs
set_output_delay {*}$word_outside -min 0 $outputs

# clk_en into the retiming cell
# The serializer's retiming cell takes clk_en on the rising edge of its free ck312, aligned with
# the clk312 port like d8's, so clk_en is timed to that edge and not to the word clock's budget.
# The cell's first flop needs up to 0.1 ns of setup at slow, and the rest covers the wire. Its
# hold is a few ps, and clk_en leaves on a word clock edge that is a clk312 edge.
set_output_delay -clock clk312 -max 0.3 [get_ports clk_en]
set_output_delay -clock clk312 -min -0.05 [get_ports clk_en]

# Enables into the lane's enable flops
# The lane takes en_pu_b and en_pd into one flop a pin, and en_load into the latch of those flops'
# clock gate, on the clk312 rising edge after the word clock edge that launches them, so they are
# timed like clk_en. Each pin drives one input, which both slices share, and the same 50 um of
# wire as the other outputs. A flop's d is 1.3 to 1.8 fF over the corners and the clock gate's
# latch input about 3 fF, so 3 fF serves both.
set enable_flop_cap 0.003
set enable_wire_cap 0.0066
set enables [get_ports {en_pu_b[*] en_pd[*] en_load}]
set_load [expr {$enable_flop_cap + $enable_wire_cap}] $enables
set_output_delay -clock clk312 -max 0.3 $enables
set_output_delay -clock clk312 -min -0.05 $enables

# Pre-driver enables into the lane's buffers
# A group's pre-driver must be on a word clock before the enable flops switch its inner gates on the
# clk312 edge after the word clock edge, so pre_en is timed like the enables. Its buffers take about
# 4 fF, inside the outputs' 10 fF.
set pre_enables [get_ports {pre_en[*]}]
set_output_delay -clock clk312 -max 0.3 $pre_enables
set_output_delay -clock clk312 -min -0.05 $pre_enables

# Reset
# The lane has no reset synchronizer, so rst_n must be released by a clk312 register and is timed as
# such. The divider is held while rst_n is low, so the word clocks have no edge at the release and
# their registers keep only the recovery check, against the first word edge after it.
set_input_delay {*}$clk312_outside -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay {*}$clk312_outside -min 0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks word]
