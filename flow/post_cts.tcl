# Repair after the clock tree
# The port budgets count from the built tree, so the constraints are read again before the repair.
set ::clock_tree_built 1
source $::env(TX_CORE_SDC)

# Repair on one thread
# The repair's other threads only wait, at full CPU, and give the same layout.
set_thread_count 1
repair_timing_helper
detailed_placement
check_placement -verbose
