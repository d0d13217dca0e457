# ------------------------------------------------------------------------------
# post_cts.tcl  timing repair against the built trees
# ------------------------------------------------------------------------------

# Reading the constraints again with the trees in place moves the port budgets
# to the mean clock arrival, before any repair uses them
set ::clock_tree_built 1
source $::env(LUZEM_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
