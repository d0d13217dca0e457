=========================================
LUZEM time-to-digital converter datasheet
=========================================

1. Design
=========

LUZEM is a time-to-digital converter IP on IHP SG13G2. It measures the interval from a rising edge of a
1 GHz reference clock (CLK) to the first rising edge of a CML stop signal after it, over a 64 ns range. A
6-bit count of clock periods gives the coarse part of the interval, and a 72-tap pseudo-differential delay
line, in which the clock runs continuously, interpolates within the period. The specification's bin is
50 ps or finer at every corner.

The stop comparator (stop_comparator) turns the differential stop into a CMOS edge that sets the stop
latch in the stop tree (stop_tree). The tree drives nine RUN and RUN_B segment controls, which cut the
supply of every segment of the line and so freeze the clock level held in each cell. The line (tdc_line)
holds 2 lead dummies, 72 tapped cells and 1 tail dummy in segments of eight or nine cells, and a clock
converter (start_converter) drives it from the single-ended CLK. The stop also fires a dynamic sampler at
every tap, whose cross-coupled pair regenerates the frozen level to the rails. While HOLD is high the tap
buffers pass the 72 levels (TAP) to the logic, and STOPPED captures the coarse counters. The conversion
control (luzem_control) is synthesisable SystemVerilog. It counts clock edges, finds the newest rising
edge in the taps and sends each result word out on a serial port through an 8-word FIFO.

Every analog block uses sg13_lv devices on one supply. The specification's operating corners are given
below, and every figure in this datasheet names the corner at which it was taken.

=========== ======= ======= ========= =============================
Corner      Process VDD     Temp      Resistor, capacitor, HBT
=========== ======= ======= ========= =============================
typical     tt      1.20 V  27 C      typical
slow_hot    ss      1.08 V  85 C      wcs
slow_cold   ss      1.08 V  -20 C     wcs
fast_cold   ff      1.32 V  -20 C     bcs
=========== ======= ======= ========= =============================

2. Pins
=======

The pins of the IP are listed below. The analog core (luzem_core) and the conversion logic (luzem_control)
are joined inside the IP by ENABLE, which clears the stop latch while low, by STOPPED, which clocks the
capture of counters A and B, and by TAP[71:0], valid while HOLD is high.

============== ====== ====== ==========================================================================
Pin            Dir    Width  Function
============== ====== ====== ==========================================================================
CLK            in     1      1 GHz reference clock, CMOS level, drives the line and the logic
STOP_P, STOP_N in     2      CML stop, 150 to 400 mV differential, 40 ps edges through 50 ohm
IBIAS          in     1      20 uA bias current into the pin
RESET_N        in     1      Asynchronous reset, active low, released on the second CLK edge after it rises
ARM            in     1      A rising edge starts one conversion (ignored while busy)
CONFIG         in     8      Static configuration (section 3)
SCLK           out    1      Serial clock, CLK/4
SDO            out    1      Serial data, most significant bit first
FRAME          out    1      High during the 16 bits of a frame
RESULT         out    16     Newest result word (section 3)
VALID          out    1      One-cycle strobe when RESULT changes
VDD, VSS       supply 2      1.08 to 1.32 V
============== ====== ====== ==========================================================================

3. Registers
============

CONFIG is read as static. Its fields are given below.

======== ============ =====================================================================================
Bits     Name         Meaning
======== ============ =====================================================================================
[5:0]    delta_0      Counter latency after a clock edge reaches tap 0, less the delay from the freeze of
                      the line to the capture, in T/64. 15/64 serves every corner
[6]      enable_fall  1: ENABLE rises on the falling edge before E0. 0: ENABLE rises on E0
[7]      continuous   1: a new conversion starts at the end of each one. 0: one conversion for each ARM edge
======== ============ =====================================================================================

Every conversion gives one 16-bit result word, laid out as follows.

========= ============ ====================================================================================
Bits      Name         Meaning
========= ============ ====================================================================================
[15]      OVERFLOW     No stop before counter A passed 63. COARSE reads 63
[14]      NEAR_START   Line frozen less than 9T/8 after E0, judged from the clock phase
[13]      NO_EDGE      No rising or no falling edge found in the taps
[12:7]    COARSE       Count of the clock edge that FINE reports, from 1 at E0
[6:0]     FINE         Tap of the newest rising edge, 1 to 71
========= ============ ====================================================================================

Words wait in an 8-word FIFO for the serial port. When the FIFO is full a word is dropped, and once there
is room an overrun marker is written in its place (bits [15:13] = 111, [12:7] = number of words lost up to
63, [6:0] = 127).

4. Conversion sequence
======================

4.1 ARM mode
------------

A rising edge on ARM, synchronised in two stages, starts a flush. ENABLE is held low for four cycles,
which clears the stop latch and lets the line fill with fresh clock edges. ENABLE then rises on the clock
edge E0, or on the falling edge before E0 when CONFIG[6] is set. Counter A counts rising edges from E0 and
counter B falling edges from the one after E0, so both settings give the same COARSE.

The first stop after ENABLE rises sets the stop latch. The line freezes, STOPPED captures A and B, and two
to three cycles later the taps and the counts are registered. The encoder cleans the taps with a three-tap
majority, finds the newest rising edge (FINE) and reads the counter whose change lies farther from the
stop, corrected to the count of that edge (COARSE). The events of a conversion are given below in rising
CLK edges at the logic, where edge n is the first to sample ARM high (luzem_control, conversion logic,
section 5, from the RTL tests and the co-simulation).

=============================================== ===============================
Event                                           Edge
=============================================== ===============================
ENABLE rises, CONFIG[6] = 0 (E0)                n + 7
ENABLE rises, CONFIG[6] = 1                     falling edge after n + 6
End of conversion h (TAP registered)            third edge after STOPPED
RESULT and VALID                                h + 17 to h + 20
=============================================== ===============================

Every logic edge lags its CLK pin edge by the counter latency L, so E0 for the line is CLK pin edge n + 7.
RESULT and VALID follow the rising edge of STOPPED by 19 to 23 cycles. An ARM edge is taken only while the
sequencer is idle. The shortest ARM period that gives one conversion per ARM is 8 cycles plus the delay
from E0 to STOPPED at the logic, rounded up to whole cycles. With no stop the conversion ends 71 cycles
after E0 with the word 0xbf80, and the next ARM may follow the previous one by 77 cycles.

SDO and FRAME change on the falling edge of SCLK and are sampled on its rising edge. A frame is 16 SCLK
cycles, and at least one SCLK cycle with FRAME low separates two frames, so the port reads one word every
68 ns.

4.2 Continuous mode
-------------------

With CONFIG[7] set, an ARM edge starts the first conversion and each conversion starts the next flush as
soon as its taps are registered. E0 follows the previous E0 by 8 cycles when STOPPED rises within the first
period after E0 at the logic, and by one more cycle for each further period. Conversions continue until
CONFIG[7] is cleared.

4.3 Flags
---------

The stop latch is set by the STOP level while ENABLE is high. A stop that is already at the latch when
ENABLE rises therefore freezes the line one latch-to-RUN delay after arming, and its interval is not
valid. NEAR_START is set for every freeze less than 9T/8 after E0, judged from the clock phase less half a
bin for the encoder's rounding. It covers that case only while ENABLE reaches the stop tree no later than
the limit below after E0 at the CLK pin, which the logic's implementation must meet. A later ENABLE, as
from a deeper clock tree or a weaker output cell, leaves that freeze unflagged and reads it as a valid
word. The figures come from the arming bench (``signoff sim`` at commit e95f08d, stop comparator and stop
tree on their schematics, the line as a stand-in whose taps freeze at RUN0). The line itself keeps moving
for its aperture after RUN (33 ps at typical and 61 ps at slow_hot, section 10), which comes off the limit.

=========================================== ========== ========== ========== ==========
Figure                                      typical    slow_hot   slow_cold  fast_cold
=========================================== ========== ========== ========== ==========
CLK pin to tap 0 (stand-in line entry)      211 ps     349 ps     351 ps     135 ps
ENABLE to RUN0, stop already at the latch   336 ps     525 ps     521 ps     233 ps
ENABLE after E0 at the CLK pin, bench       465 ps     749 ps     757 ps     303 ps
Freeze after E0 at tap 0, bench             590 ps     925 ps     927 ps     401 ps
Latest ENABLE after E0 at the CLK pin       984 ps     923 ps     929 ps     1017 ps
=========================================== ========== ========== ========== ==========

The same window flags stops that reach the latch after it is armed and are read correctly, up to about
535 ps after arming at typical, 200 ps at the slow corners and 725 ps at fast_cold. NO_EDGE marks a word
whose taps hold no rising or no falling edge, and OVERFLOW a conversion with no stop before counter A
passed 63. A word with any of the three flags set holds no valid interval.

4.4 Interval and calibration
----------------------------

The interval from E0 at the CLK pin to the stop at STOP_P and STOP_N is::

    t = (COARSE - 1) T + FINE t_bin - t_0

where T is the clock period and t_bin the mean bin. The offset t_0 is the delay of the stop path from
the pins to the freeze of the line, less the clock delay from the CLK pin to tap 0, plus half a bin,
because an edge found at tap FINE has travelled FINE - 0.5 bins on average. t_0 is fixed for one die,
supply, temperature and stop amplitude, and is removed with one known interval.

t_bin follows the corner (section 5), so it is calibrated in the system by code density. Stops that are
not correlated with CLK fall uniformly over the period, so the share of conversions with FINE = k, times
T, is the width of bin k, and T divided by the number of FINE codes hit is the mean bin.

5. Electrical and timing characteristics
========================================

5.1 Line and latch
------------------

The figures below come from the CI run of commit 7cbaead, all on the netlist extracted from the drawn
line (capacitance only). The line alone is the drawn line driven by PDK cells in its own sign-off
configuration, and the latch resolve is the time for a tap 1 mV off balance to reach within 10% of the
rails after the stop, measured on a drawn slice of nine taps.

======================= ================ =========== ============ ========
Parameter               Limit            Corner      Figure       Status
======================= ================ =========== ============ ========
Mean bin                at most 50 ps    slow_hot    51.38 ps     missed
Mean bin, line alone    at most 50 ps    typical     32.00 ps     met
Mean bin, line alone    at most 50 ps    slow_hot    51.42 ps     missed
Mean bin, line alone    at most 50 ps    fast_cold   21.14 ps     met
Line span               at least 1.10 ns fast_cold   1.497 ns     met
Latch resolve           at most 300 ps   slow_cold   1444.2 ps    missed
======================= ================ =========== ============ ========

On the schematic the line gave a mean bin of 49.30 ps at slow_hot (``signoff sim`` at commit af511b2). The
single-cell bench of the delay cell study, run outside the project, gave 477 ps for the latch resolve with
1 fF of wire estimated on each sampler output, where the drawn cell carries 10 fF.

5.2 Stop path
-------------

The stop path figures are given below. The comparator walk, its delay change between 150 mV and 400 mV
of differential stop with 40 ps edges through 50 ohm, comes from the CI run of commit 7cbaead. The stop
tree figures come from ``signoff sim`` of the tree bench at the tree sizing of commit 994eb01 and later.
STOP to RUN0 is taken from the comparator output, and arming is the delay from ENABLE to STOPPED with the
stop already high. Every figure here is on the schematic.

================================ ========== ========== ========== ========== ==========================
Parameter                        typical    slow_hot   slow_cold  fast_cold  Limit or target
================================ ========== ========== ========== ========== ==========================
Comparator walk                  6.76 ps    15.97 ps   9.21 ps    15.60 ps   at most 30 ps
RUN and RUN_B edges, 10 to 90%   25.1 ps    39.0 ps    36.2 ps    17.6 ps    at most 40 ps at slow_hot
Skew over the nine leaves        6.0 ps     10.7 ps    11.8 ps    5.3 ps     at most 8 ps
STOP to RUN0                     343 ps     535 ps     533 ps     237 ps
ENABLE to STOPPED (arming)       226 ps     356 ps     354 ps     154 ps
STOPPED edge into its load       34 ps      52 ps      48 ps      24 ps      at most 60 ps at slow_hot
HOLD edge into 144 tap buffers   65 ps      102 ps     94 ps      44 ps      at most 100 ps at slow_hot
================================ ========== ========== ========== ========== ==========================

5.3 Crossed corners
-------------------

Each block's shortest bench was also run once outside CI at the crossings of process, temperature and
supply that the specification's ranges allow (``signoff sim`` in the work tree of commit 61147a1). The
comparator and tree benches were also run at slow_hot and fast_cold with the capacitor corner swapped.
Nothing stopped working. The comparator walk reached 15.97 ps (ff MOS, -20 C, 1.32 V, wcs capacitors) and
its delay 1036 ps (ss MOS, 85 C, 1.08 V, bcs capacitors). The stop tree's leaf skew of 10.4 ps at ff, 85 C
and 1.08 V misses its 8 ps target as it does at slow_hot and slow_cold. The extracted line gave a mean bin
of 31.69 ps and a span of 2.250 ns at ff, 85 C and 1.08 V, and 31.15 ps and 2.212 ns at ss, -20 C and
1.32 V.

6. Linearity
============

6.1 Line mismatch and whole-circuit codes
-----------------------------------------

The DNL of the line was measured on the extracted line in 8 mismatch samples at each of slow_hot and
slow_cold, and the whole-circuit bench checks eight conversions at each corner against a line of slope one
through the others. The figures below come from the CI run of commit 7cbaead.

================================== ================ =================== ==================== ======
Parameter                          Limit            Corner              Figure               Status
================================== ================ =================== ==================== ======
Decoded edges per stop             exactly 1        slow_hot, slow_cold 1 in all 16 samples  met
DNL, every sample, line alone      at most 0.6 LSB  slow_hot, slow_cold 0.045 to 0.103 LSB   pending
Distance from a line of slope one  at most 1.5 LSB  typical             0.57 LSB             met
Distance from a line of slope one  at most 1.5 LSB  slow_hot            0.89 LSB             met
Distance from a line of slope one  at most 1.5 LSB  slow_cold           0.89 LSB             met
Distance from a line of slope one  at most 1.5 LSB  fast_cold           0.44 LSB             met
================================== ================ =================== ==================== ======

The DNL figure is the line's alone. It comes from the crossing times of the running line and the freeze
time of each RUN leaf, and leaves out the samplers and the offset of each tap latch, tap buffer and capture
flip-flop. The samplers decide after RUN while the edge slows in the collapsing segment, and at the slow
corners the even taps (SAMPLE_P) and the odd taps (SAMPLE_N) decide a large part of a bin apart, which
widens odd codes and narrows even ones. A stop sweep through the samplers at slow_hot, outside CI, gave
codes near the 0.6 LSB limit (LUZEM design failures, section 11.2), so the DNL row is not shown met and
stands pending. Every word of that sweep decoded to one edge. The whole-circuit bench runs the extracted
line with the other blocks on their schematics, and its limit of 1.5 LSB is the project's own row.

6.2 Code-density DNL and INL
----------------------------

The code-density DNL and INL of FINE come from the real-number model bench in the CI run of commit 7cbaead.
At each corner the model, fed with the 72 rising and falling tap delays of the extracted line at that corner,
converts 10000 stops at random phases with the jitter estimates on, and the share of stops in each code
gives its width. The lowest and highest codes of the period are left out, because the period boundary cuts
them short. With about 300 to 500 stops a code the figures resolve about 0.05 LSB, and like the mismatch
figure they leave out the samplers.

============== ========== ========== ========== ==========
Figure         typical    slow_hot   slow_cold  fast_cold
============== ========== ========== ========== ==========
DNL            0.157 LSB  0.096 LSB  0.125 LSB  0.156 LSB
INL            0.151 LSB  0.123 LSB  0.092 LSB  0.343 LSB
============== ========== ========== ========== ==========

The DNL and INL at slow_hot are plotted below with the bin of every tap from the same run. The bins of
even and odd taps part along the line, because even taps read one output rail of the cells and odd taps the
other. The model bench's delays come from a 10 ps time step, which lengthens the mean bin by about 0.6% against
the 2.5 ps of the line bench (51.68 ps against 51.38 ps at slow_hot).

.. figure:: dnl_slow_hot.png
   :width: 60%

   Code-density DNL and INL of FINE at slow_hot, model on the extracted line's delays, CI run of commit
   7cbaead.

.. figure:: bin_slow_hot.png
   :width: 60%

   Bin against tap at slow_hot, rising and falling clock edges, extracted line (model bench, 10 ps step),
   CI run of commit 7cbaead.

7. Precision
============

The single-shot precision comes from the real-number model bench in the CI run of commit 7cbaead. The model
converts 10000 stops at random times over eight periods, with amplitudes spread uniformly from 150 to
400 mV, the comparator's walk and both jitter estimates, and the interval of each is read with t_bin from the
code density of the same record and the offset from one known delay, as firmware would. The precision is the
RMS error that is left. The specification holds it at slow_hot in every mismatch sample, and the stretch row
at typical. Neither the model nor the budget below holds the samplers' decision instants, which differ
between even and odd taps by a large part of a bin at the slow corners (section 6.1) and widen the
quantization error beyond t_bin / sqrt(12). The precision is therefore shown only for the model without the
samplers, and neither figure bounds the IP's precision.

=================================== ================ ==================== ============================== ======
Row                                 Limit            Corner               Figure                         Status
=================================== ================ ==================== ============================== ======
Precision, every mismatch sample    at most 20 ps    slow_hot, 4 samples  15.33, 16.17, 16.29, 14.95 ps  met
Precision, stretch row              at most 15 ps    typical              9.46 ps                        met
=================================== ================ ==================== ============================== ======

The nominal runs gave 15.54 ps at slow_hot, 15.20 ps at slow_cold and 7.40 ps at fast_cold. The budget
below adds the bench figures at slow_hot in quadrature. The jitter terms are estimates from ``.noise`` in
the noise bench on the schematic cells (``signoff sim`` in the work tree of commit 61147a1), with the stages
taken as independent, and the INL term uses the 0.15 LSB target for the line after gain calibration.

=================================================== ====================================== ============
Term                                                Source                                 Figure
=================================================== ====================================== ============
Quantization, 51.38 ps / sqrt(12)                   line bench at slow_hot, extracted      14.8 ps
Cell jitter, 0.078 ps a stage over 20 stages        noise bench at slow_hot, estimate      0.35 ps
Sampler decision noise                              not estimated, the plan's figure       2 ps
Comparator jitter                                   noise bench at slow_hot, estimate      0.22 ps
Walk, 16.0 ps spread uniformly over 150 to 400 mV   comparator bench at slow_hot           4.6 ps
Line INL after gain calibration, 0.15 LSB           target, not measured                   7.7 ps
Samplers' decision instants and offsets             not estimated, not small               not included
Total without the samplers                                                                 17.5 ps
=================================================== ====================================== ============

The model stays below the budget because its figures follow quantization and walk with little else. Beyond
those two, the four samples leave 0 to 3.2 ps in quadrature for the line's own INL after calibration, where
the budget takes 7.7 ps, and the model leaves out the sampler's decision noise, for which the budget carries
2 ps. The walk moves from sample to sample with the comparator's mismatch (3.0, 6.4, 20.8 and 20.8 ps), and
the samples with the larger walk give the larger figures. The comparator delay against amplitude at
slow_hot, from the model bench's own comparator run, is plotted below.

.. figure:: walk_slow_hot.png
   :width: 60%

   Stop comparator delay from the STOP pins to the stop latch against the differential amplitude at slow_hot,
   40 ps edges through 50 ohm, schematic (model bench), CI run of commit 7cbaead.

8. Power
========

The supply current of the transistor blocks was measured in the whole-circuit bench in the CI run of
commit 7cbaead, over two continuous-mode cycles and from E0 to STOPPED of the worst conversion. That bench
runs luzem_control in d_cosim, which draws nothing, so its figures are the analog core's alone. The running
current of the 75 line cells comes from the line-alone bench on the extracted line in the same run.

================================ ================ ============ ============ ===============================
Parameter                        Limit            Corner       Figure       Status
================================ ================ ============ ============ ===============================
Supply current, two cycles       at most 6 mA     typical      4.81 mA      analog core alone
Supply current, E0 to STOPPED    at most 6 mA     typical      4.19 mA      analog core alone
Supply current with the logic    at most 6 mA     typical      over 7.6 mA  missed
Line running current             4.3 mA budget    typical      3.10 mA      within
Line running current             4.3 mA budget    slow_hot     2.60 mA      within
Line running current             4.3 mA budget    fast_cold    3.45 mA      within
Logic supply current                                           pending
================================ ================ ============ ============ ===============================

The supply current row is missed once the logic is counted. The logic runs on the same supply at 1 GHz
through every conversion, and synthesis gives it 995 flip-flops (section 9), 867 of them on CLK with no
clock gating. Their clock pins alone, 2.77 fF each in the PDK's typical Liberty, draw 2.9 mA at 1.2 V, which
takes the IP past 6 mA before any current of the clock tree, the flip-flops' internal nodes or the data.
The logic's own figure stays pending until the OpenROAD flow reaches a routed layout (section 9). Its clock
pins alone take four times the 0.7 mA that the current budget allows the logic.

9. Conversion logic implementation
==================================

The logic is synthesised from its SystemVerilog sources with the PDK's standard cells. Its choice between
counters A and B holds while the CLK duty cycle at the line lies between 45 and 55% and the counter
latency, with the capture aperture, stays within 200 ps (T/4 - 50 ps) of delta_0. The encoder
registers load on every fourth cycle and read only registers that do the same, so the flow must time them
as four-cycle paths (set_multicycle_path 4 -setup, 3 -hold). STOPPED clocks only the capture registers of
A and B, and the hand-off registers read them no sooner than two cycles after its edge, so the paths from
the capture registers are false paths for the CLK domain.

delta_0 = 15/64 assumes the counter latency after the CLK pin (clock tree and clock to Q) and the STOPPED
tree delay given below, which the whole-circuit bench takes from the PDK's Liberty for two sg13g2_buf_8
levels in each tree. The implementation must meet both figures of the table, or delta_0 must be set anew
and the bench rerun with its own figures, because a capture that meets a counter change reads the stop one
period off; how far it may depart from them is not shown. The bench's captures clear the nearest change of
the counter read, less setup or hold, by at least 222, 65, 73 and 297 ps at typical, slow_hot, slow_cold and
fast_cold (CI run of commit ca8e359), but those are the margins of its eight conversions, not of the worst
stop phase: where the encoder's choice between A and B changes, a capture lies at most T/4 (250 ps) from a
change of either counter. ENABLE must also reach the stop tree within the limits of section 4.3.

=================================== ========== ====================== ==========
Figure                              typical    slow_hot, slow_cold    fast_cold
=================================== ========== ====================== ==========
Counter latency after the CLK pin   434 ps     668 ps                 291 ps
STOPPED tree delay                  209 ps     314 ps                 146 ps
=================================== ========== ====================== ==========

The flow (``flow/``, ``make flow``) takes the logic through the PDK's stock OpenROAD flow with Yosys,
floorplan, placement, the CLK and STOPPED clock trees and global routing. It does not yet reach a routed
layout: detailed routing does not converge (1278 violations after three passes, mostly Metal2 shorts), and
on the global-routing database the encoder's last stage misses its four-cycle setup by about 12 ns at the
slow corner. The trees it builds differ in depth (six or seven buffer levels for CLK, four for STOPPED),
against the two levels each that delta_0 = 15/64 assumes, so the limits above and of section 4.3 are not
yet shown for the logic as built. The rows stay pending, as given below.

==================================== ================ ==========
Row                                  Limit            Figure
==================================== ================ ==========
Setup slack, slow corner, 5% derate  at least 0 ns    pending
Hold slack, slow corner, 5% derate   at least 0 ns    pending
Setup slack, fast corner, 5% derate  at least 0 ns    pending
Hold slack, fast corner, 5% derate   at least 0 ns    pending
Detailed routing violations          0                pending
==================================== ================ ==========

10. Real-number model
=====================

A real-number SystemVerilog model of the analog core (``model/``) runs with the unchanged conversion logic,
so that model and transistor codes come from one decoder. Each CLK edge reaches tap k after the tap's own
rising or falling delay with a cell jitter that grows with the square root of the stages passed, the stop
reaches the stop latch after a comparator delay interpolated over the amplitude with the comparator jitter,
and each tap holds the level of the newest edge that reached it by the freeze plus an aperture, the time
for which the cells keep moving while RUN falls (33 ps at typical, 61 ps at slow_hot). The logic's clock and
STOPPED come through the counter latency and the STOPPED tree delay of the PDK's Liberty.

The model bench takes every figure of the model from block runs at the same corner and mismatch sample,
on the extracted line, and in each nominal run it also freezes the extracted line on 16 stops placed across
two periods after E0. The logic testbench runs the model with hand-written figures of the typical and slow
corners through 34 cases: a latency sweep, stop clocks locked to CLK at the ENABLE phase and 0.1% off its
frequency, stop clocks faster and slower than CLK, back-to-back conversions, ARM during a frame, a full FIFO
with OVERRUN, no stop, a stop during the flush, stuck and runt stops, and every SDO frame against RESULT.
Both come from the CI run of commit 7cbaead.

==================================== ================ ================================= ======
Row                                  Limit            Figure                            Status
==================================== ================ ================================= ======
Model against transistor codes       at most 1 LSB    1 LSB at every corner, 16 stops   met
Logic testbench, failures            0                0 in 34 cases                     met
==================================== ================ ================================= ======

11. Layout
==========

The delay line is drawn by one KLayout script as a row of 75 identical cells at a 5.6 um pitch, 420 um by
50.5 um, with the segment gates at the leaf points of the RUN straps. In the CI run of commit 7cbaead the
drawn line is clean in the PDK's DRC (0 errors) and matches its schematic in LVS (2532 devices, 95 ports).
The comparator, stop tree, start converter and logic are not drawn yet, and their figures come from their
schematics.

.. figure:: tdc_line_layout.png
   :width: 70%

   The drawn line (upper view) and the start of the row with the first segment gate (lower view),
   rendered from the line's GDS by the layout snapshot script.

12. Verification record
=======================

12.1 Benches and rows
---------------------

The rows of the specification and the project's own rows are held by the benches below. In the CI run of
commit 7cbaead the sign-off of tdc_line ended open and that of the models configuration failed on one planted
fault alone (the comparator fault of section 12.2, since replanted), with every failing row on the pending
list. The CI run of commit a8ffbfc gave the same figure for every row, ended open on both configurations
with all four faults caught, and passed the project's tests. ``signoff`` prints mismatch_dnl and
supply_current as met, on the line's DNL without the samplers (section 6.1) and on the analog core's current
without the logic (section 8), and this datasheet does not count them met.

====================================== ================== ================ ================
Row                                    Bench              Netlist          Status
====================================== ================== ================ ================
line_span, mean_bin                    line               extracted        met, missed
latch_resolve                          latch              extracted slice  missed
mismatch_edges, mismatch_dnl           mismatch           extracted        met, pending
comparator_walk                        comparator         schematic        met
function_typical, function_corners     top                extracted line   met
function_linearity                     top                extracted line   met
supply_current                         top                extracted line   missed with logic
precision, precision_typical           model              model            met
model_agreement                        model              model            met
logic_bench                            logic              model and RTL    met
review_cases_logic                     rtl_cases          RTL              met
logic_reset                            reset              RTL              met
line_drawn_bin                         line_alone         extracted        missed
DRC and LVS of the drawn line          tdc_line           layout           met
flow rows (slack and routing)          OpenROAD flow      layout           pending
====================================== ================== ================ ================

function_linearity and review_cases_logic are the project's own rows. The logic rows were judged on the
RTL in Icarus, with 0 failures in 41 stop sweep cases and 0 unknown outputs in 92 samples after reset. In
the whole-circuit bench every stop placed in the arming window (30 ps after and 100 ps before the stop
latch is armed) came out flagged NEAR_START at every corner. Its capture margins, the distance of each
capture from the nearest change of the counter read less setup or hold, are at least 195 ps (typical),
69 ps (slow_hot), 73 ps (slow_cold) and 141 ps (fast_cold). The bench takes the delay of the STOPPED
clock tree from the Liberty, because the logic has no routed layout yet.

12.2 Planted faults
-------------------

Four faults are planted as patches applied to a copy, each caught by the row it names. They are listed
below.

============================================================ ================= ==========================
Slip                                                         Caught by         Run
============================================================ ================= ==========================
Stop tree leaf with RUN and RUN_B exchanged                  line_span         CI run of commit 7cbaead
RUN via left out of the drawn cell                           LVS               CI run of commit 7cbaead
Encoder's B count without its one-period correction          logic_bench       CI run of commit 7cbaead
Stop comparator first-stage loads 3 um wide, not 1.2 um      precision         CI run of commit a8ffbfc
============================================================ ================= ==========================

The comparator fault was first planted at 4 um, where the comparator no longer fired at 150 mV in two
mismatch samples, so the model bench stopped instead of printing a failing precision. At 3 um the walk grows
to 69 to 238 ps over the four samples at slow_hot, and precision reaches 30.1, 67.2, 34.8 and 24.6 ps in
samples 1 to 4 (CI run of commit a8ffbfc).

12.3 Misses and open items
--------------------------

The misses and unbuilt parts on the pending list are the following:

- The mean bin misses the specification's 50 ps at slow_hot, on the extracted line and on the line alone
  (section 5.1), because the drawn rails carry 5.4 fF and the sampler outputs 10 fF against the 1 fF
  estimates. No cell of the delay cell study met the bin and the latch resolve together.
- The latch resolve misses the specification's 300 ps at slow_cold on the drawn slice (section 5.1).
- The logic does not reach a routed layout in the OpenROAD flow, so its slack, routing and current rows are
  open (section 9), and its counter latency, STOPPED tree and ENABLE arrival are not yet shown within their
  limits (sections 4.3 and 9).
- The supply current misses the specification's 6 mA once the logic is counted (section 8).
- The stop tree's leaf skew misses its 8 ps target at slow_hot, at slow_cold and at ff, 85 C and 1.08 V
  (sections 5.2 and 5.3).
- The DNL figures leave out the samplers, whose even and odd taps decide a large part of a bin apart at
  the slow corners, so the DNL row is not shown met (section 6). The precision figures leave out the same
  term, and the sampler's decision noise is not estimated (section 7).
- The falling-edge twin line for time-over-threshold is not built.
- The single-cell bench of the chosen delay cell was run outside the project and is not committed.
- The whole CI run takes 57.4 minutes and 335 CPU-minutes against the project's aim of 30 minutes and 200
  CPU-minutes.
