=========================================
Design failures, start converter and logic
=========================================

1. Start converter skew, first sizing
=====================================

The first sizing had a 0.6 um pass gate (NMOS and PMOS) against a first
inverter of 0.6/1.2 um, with keepers of 0.3/0.6 um. The pass gate was too weak
to pull B up, so CLK_N fell late. The start bench gave a rising-edge skew of
-11.6 ps at typical, -19.5 ps at slow_hot and -22.5 ps at slow_cold, against
3 ps. The pass gate PMOS was widened to 1.3 um and the first inverter PMOS to
1.35 um to balance the falling edge, and both keeper pairs were strengthened
(0.5/1.0 um on A and B, 0.4/0.8 um on the outputs). The worst skew is now
0.74 ps, at slow_cold.

2. Measures in a signoff deck
=============================

Derived figures written as `.meas tran NAME param='...'` lines failed in ngspice
45 with "insertnumber: fails" under `signoff sim start`, and the batch run
repeated the transient after the control block. The measures were moved into
the control block with `meas` and `let`, the threshold taken from the supply
vector, and the block ends with `quit`. A missing crossing leaves its vector
undefined, so the derived lines fail the run rather than print a stale value.

3. d_cosim output delay
=======================

The first co-simulation run put every ENABLE edge one clock cycle late (ENABLE
fell at edge n + 4 after ARM, against n + 3 in Icarus). An event print of the
clock, ARM and ENABLE showed that each output change followed its clock edge
by exactly 1 ns, which is the default output delay of d_cosim. The model line
now sets `delay=1p`, and cosim_smoke then gives ENABLE at n + 3 and E0 at n + 7.

4. Wide ports in vlnggen
========================

`make cosim` first failed in g++ with "VL_DATA was not declared" on the 84-bit
input. Verilator declares a port wider than 64 bits as a word array, which the
header parser of vlnggen does not cover, and its shim sets a bit with a shift
of a 32-bit int, so any port wider than 32 bits would be garbled even where it
compiles. luzem_cosim takes din[83:0] as three ports of 20, 32 and 32 bits in
that order, which vlnggen lists in declaration order, so the SPICE node list is
unchanged. tests/logic/cosim_bus.sp proves the order with a walking one.

5. Two Verilator libraries in one run
=====================================

A bus check placed in cosim_smoke beside luzem_control crashed ngspice (exit
code -11) while the second library was set up. Both libraries define the same
class and entry points, so the second one binds to the first. The bus check
runs in its own deck (`make cosim-bus`).

6. Counters released by ENABLE
==============================

With A and B held at 0 while ENABLE was low, ENABLE rising on E0 made A miss
E0, while ENABLE rising half a cycle earlier did not. In the rising setting
the stop sweep case1_enable_rise gave 43 words of 60 with COARSE one low, and
case1_enable_fall gave none. A is now released by its own flip-flop one cycle
before E0 and B by a falling-edge copy of it half a cycle before E0, in both
settings, and both sweeps pass.

7. Counter choice for delta_0 above T/4
=======================================

The window rule of the plan (A where the phase lies between delta_0 + T/4 and
delta_0 + 3T/4, otherwise B plus one where B had not counted that period)
does not wrap at the period. With a 45 ps bin, the delta_0 sweep failed from
delta_0 = 33/64 upwards, with 1 to 34 wrong words per 40 stops (34 at 63/64),
and the falling-edge setting failed 8 of 40 at 42/64 and 30 of 40 at 63/64.
The encoder now reads the counter whose change lies farther from the stop,
modulo the period, and corrects it to the count of the FINE edge. Every code
from 0 to 63 in steps of 3 passes.

8. Duty cycle and the half period
=================================

A phase taken from the half period between the newest edges carries the duty
error of CLK. With the window rule on the half period, the 45% and 55% duty
runs with 200 ps of latency error failed 1 to 3 words of 100 in four of eight
cases, and the distance rule on the half period alone failed in five. The
encoder now takes the period from a second edge where the line holds one,
keeps the last such figure for conversions where it does not, and reads an edge
at tap k as k - 0.5 bins old. All eight cases pass.

9. Overrun marker order
=======================

The continuous test with serial readout failed at frame 14, where a word
stood before the overrun marker that should have preceded it. A word that
arrived when the FIFO had just freed a slot was written ahead of the marker.
The marker now goes in first, and a word arriving in the same slot is counted
as lost in the next marker.
