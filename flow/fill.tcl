# ------------------------------------------------------------------------------
# fill.tcl  fillers ahead of detailed routing
# ------------------------------------------------------------------------------

filler_placement {sg13g2_fill_2 sg13g2_fill_1}
check_placement
