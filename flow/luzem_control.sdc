# ------------------------------------------------------------------------------
# luzem_control.sdc  LUZEM conversion logic constraints
# ------------------------------------------------------------------------------

current_design luzem_control
source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name CLK -period 1.0 [get_ports CLK]

# STOPPED clocks only the capture registers of counters A and B. It rises at
# most once in a conversion, and conversions start at least 8 CLK periods
# apart. Every path that crosses it is false, so the period sets only pulse
# widths and the power of its tree.
create_clock -name STOPPED -period 8.0 [get_ports STOPPED]

# SCLK is forwarded from the divider through an output buffer, not from the
# divider's own output
create_generated_clock -name SCLK -source [get_ports CLK] -divide_by 4 [get_ports SCLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {ARM RESET_N CONFIG[*] TAP[*]}]
set_load 0.010 [all_outputs]

# The parallel and serial ports go to host registers on CLK. SDO and FRAME
# change with the falling edge of SCLK and are sampled two CLK periods later on
# its rising edge, so the CLK budget of the parallel port covers them.
set host_outputs [get_ports {RESULT[*] VALID SDO FRAME}]
set outside [at_mean_arrival CLK]
set_output_delay {*}$outside -max 0.5 $host_outputs
set_output_delay {*}$outside -min 0.0 $host_outputs

# ENABLE arms and clears the stop latch in the analog core, which must see it
# within the period of its launching edge
set_output_delay {*}$outside -max 0.0 [get_ports ENABLE]
set_output_delay {*}$outside -min 0.0 [get_ports ENABLE]

# ARM passes a two-stage synchroniser and RESET_N is released through
# reset_sync, so neither has a fixed phase to CLK
set_false_path -from [get_ports {ARM RESET_N}]

# CONFIG is written by the host only while the converter is idle
set_false_path -from [get_ports {CONFIG[*]}]

# TAP is frozen from the stop onwards, and tap_hold loads it no sooner than
# two CLK edges after STOPPED rises
set_false_path -from [get_ports {TAP[*]}]

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------

# The capture of A and B by STOPPED is asynchronous by design. The Johnson
# code limits a capture that meets an edge to one of two neighbouring counts.
set_false_path -from [get_clocks CLK] -to [get_clocks STOPPED]

# The hand-off registers read the captured counts, and stop_sync samples the
# STOPPED port, only through the two-stage synchroniser
set_false_path -from [get_clocks STOPPED] -to [get_clocks CLK]

# Every encoder register loads on the CLK/4 tick and reads only registers that
# load on the same tick
set encoder_registers {}
foreach register [all_registers -cells] {
  if {[string match {encoder.*} [get_full_name $register]]} {
    lappend encoder_registers $register
  }
}
set_multicycle_path 4 -setup -from $encoder_registers -to $encoder_registers
set_multicycle_path 3 -hold  -from $encoder_registers -to $encoder_registers

# After reset_n is released every register loads its own reset value until ARM
# has passed arm_sync, at least three CLK edges later. The free-running divider
# is the one exception, and a late release there only moves the phase of the
# tick, which is arbitrary anyway.
set reset_release [get_cells {reset_sync[1]$_DFF_PN0_}]
set_multicycle_path 2 -setup -from $reset_release
set_multicycle_path 1 -hold  -from $reset_release
