# Load the routed tx_core for a power session
set results $::env(TX_CORE_RESULTS)
read_liberty $::env(TX_CORE_LIBERTY)
read_verilog $results/6_final.v
link_design tx_core
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(TX_CORE_SDC)
