# ------------------------------------------------------------------------------
# report.tcl  routed timing, clock trees and power at one corner
# ------------------------------------------------------------------------------

set corner $::env(LUZEM_CORNER)

read_liberty $::env(LUZEM_LIB)
read_db $::env(LUZEM_ODB)

# ------------------------------------------------------------------------------
# Parasitics and constraints
# ------------------------------------------------------------------------------

# The SPEF is read again after the SDC, because a set_load that follows the
# parasitics is timed wrongly until they are read once more
extract_parasitics -ext_model_file $::env(LUZEM_RULES)
write_spef $::env(LUZEM_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set ::clock_tree_built 1
source $::env(LUZEM_SDC)
read_spef $::env(LUZEM_SPEF)

report_parasitic_annotation

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc figure {name value} {
  puts [format "%s = %.4f" $name $value]
}

if {$corner eq "typ"} {
  # fillers and decaps aside
  set cells 0
  foreach instance [[ord::get_db_block] getInsts] {
    if {![string match {sg13g2_fill_*} [[$instance getMaster] getName]] &&
        ![string match {sg13g2_decap_*} [[$instance getMaster] getName]]} {
      incr cells
    }
  }
  puts "cells = $cells"

  # every net toggles in one CLK period out of ten, clocks at their own rate
  set_power_activity -global -activity 0.1 -duty 0.5
  with_output_to_variable text { report_power }
  puts $text
  if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> total]} {
    error "no total in report_power"
  }
  figure logic_current_ma [expr {$total / 1.2 * 1e3}]
  exit
}

figure setup_slack_${corner}_ns [expr {[sta::worst_slack_cmd max] * 1e9}]
figure hold_slack_${corner}_ns  [expr {[sta::worst_slack_cmd min] * 1e9}]

foreach clock {CLK STOPPED} {
  # the body runs in the scope of with_output_to_variable, so the name goes in now
  with_output_to_variable text "report_clock_latency -clocks $clock -digits 4"
  puts $text
  if {![regexp {rise -> rise.*?\n\s*([-0-9.]+)\s+([-0-9.]+) latency} $text -> early late]} {
    error "no rise latency of $clock in report_clock_latency"
  }
  set name [string tolower $clock]
  figure ${name}_insertion_min_${corner}_ns $early
  figure ${name}_insertion_max_${corner}_ns $late
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
