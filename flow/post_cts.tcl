# Timing repair once the clock tree is built

# The port budgets count from the mean clock arrival, which exists only now,
# so the SDC is read again before repair. The flow has unset SDC_FILE by
# this step, hence a variable of our own.
set ::clock_tree_built 1
source $::env(JALOUSIE_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
