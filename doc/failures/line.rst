Delay line design failures
==========================

1. Scope
--------

These notes cover the latching delay cell, the tap buffer and the 75-cell line.
Sizing attempts 2.1 to 2.7 were run on a scratch chain of nine cells (clock from
kit inverters, RUN and RUN_B from two sg13g2_inv_16 cells, taps on both rails)
outside signoff, with the kit models at the named corner. The balance point was
found by bisection on the stop time and 1 mV was converted to time with the
running differential slope. Section 3 holds the runs of the committed benches.

2. Sizing attempts
------------------

The attempts below are listed in the order they were run. Widths are in um,
forward inverters as NMOS/PMOS, and every device has the minimum length.

2.1 Stacked inverter with a plain CMOS latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Forward inverters 0.5/1.0 with their own 2.0 header and 1.0 footer, a CMOS
latch of 0.5/0.3 with a 1.0 footer and 0.6 header, and kit sg13g2_nand2_1 cells
as tap loads. The bin was 155 ps at slow_hot. At slow_cold the latch settled at
0.55 V on both rails and was still 60 mV apart after 1.7 ns. The cause is the
one the plan predicted: Vtn + abs(Vtp) is above the supply at slow_cold, so a
CMOS latch held at mid-rail is below threshold. The kit NAND input (about 2.5 fF
on each rail) also doubled the bin. The tap buffer was replaced by a minimum
NAND and inverter of its own.

2.2 Common-mode kick from RUN_B
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Equal capacitors of 2 fF and 4 fF from RUN_B to both rails lifted the common
mode to 0.93 V at stop, but the NMOS pair then pulled both rails down together
and the difference shrank from 45 mV to 20 mV within 300 ps. Neither case
resolved within 1 ns at slow_cold. A single kick gives a gain of only about
(Vov0/Vov)^2 while the common mode falls to threshold, after which the pair is
below threshold again. The kick was dropped in favour of a static pull-up.

2.3 Pull-up bias too strong
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two PMOS pull-ups gated by RUN (0.6 each) hold the metastable point where the
NMOS pair has overdrive. With a 0.5 NMOS pair the point sat at 0.91 V, where the
pull-ups in triode out-conduct the pair and nothing regenerates. With a 1.0
pair it sat at 0.85 V and the difference grew by only 3x in 350 ps.

2.4 Pull-up 0.3, NMOS pair 1.0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The metastable point moved to 0.74 V and the tap resolved in 477 ps and 499 ps
(slow_cold, 1 mV either side). The regeneration time constant was about 60 ps.
With a shared header and footer (4.0 and 2.0) the bin was 119 ps at slow_hot.

2.5 Pull-up 0.6, NMOS pair 2.0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Resolve 308 ps and 322 ps at slow_cold, the closest to the latch row of any
attempt, but the bin rose to 168 ps to 182 ps at slow_hot.

2.6 Limit of the forward path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the latch and tap buffers removed, a plain inverter chain (0.5/1.0, no
header or footer) gave 42 ps to 44 ps at slow_hot. A 4.0 header and 2.0 footer
on each inverter raised it to 52 ps, one shared 4.0 header and 2.0 footer for
both inverters to 47.5 ps, and a shared 8.0 and 4.0 to 45.6 ps. A capacitor of
up to 100 fF on the shared nodes gave less than 1 ps. Only one of the two
inverters rises at a time, so a shared header serves it at twice the width
for the same area, and the cell uses one header and one footer.

2.7 First committed sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~

Forward inverters 2.0/3.0 (two fingers), shared 6.0 header and 4.0 footer, NMOS
pair 1.0 with a 2.0 footer, PMOS pair 0.15 with a 0.3 header, and 0.3 pull-ups.
The scratch chain gave a bin of 68 ps at slow_hot (52 ps with the latch
removed) and a resolve of 885 ps on one side at slow_cold, the other side not
resolved within 1 ns. The delay spread from slow_hot to fast_cold is 2.36 on the cell bench. The bin
misses the 50 ps row and the 42 ps to 46 ps
target, and the resolve misses the 300 ps row. Every larger latch that was
tried traded bin for resolve at about the same product, so the rows cannot
both be met by sizing this topology. This sizing favours the bin, because a
line longer than four periods breaks the flush and the encoder, while a slow
latch still resolves before TAP is registered two cycles after the stop.

2.8 Separate latch footers
~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempts 2.8 to 2.12 were run on a second scratch chain of nine cells and one
load cell, clocked by the start converter, with tap buffers on both rails of
every cell and RUN and RUN_B from sg13g2_inv_16 drivers. The balance point was
found in 15 bisection steps to within 10 fs. Unless stated, the forward path
is that of 2.7.

The shared node LF of 2.7 floats while running, so the two latch NMOS form a
series path between the rails whenever both gates are high. Giving each latch
NMOS its own footer removed that path but changed the bin at slow_hot by less
than 0.5 ps (73.6 ps against 73.7 ps with the 1.0 pair, 84.2 ps against
84.6 ps with a 2.0 pair). The bridge was therefore not the loss. Holding LF at
VDD while running was not tried, because the latch NMOS whose gate is high
would then conduct from VDD into the low rail in every static state.

2.9 Header and footer of the forward path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the latch removed, the forward path of 2.7 gave 53.8 ps at slow_hot, so
the 50 ps row was already missed before any latch load. Widening the shared
header and footer to 12.0 and 8.0 gave 46.4 ps, and 24.0 and 16.0 gave
42.7 ps, while a wider forward PMOS did not help (56.3 ps with 4.0 and the 2.7
header). Moving the RUN devices next to the rail, one pair per inverter, gave
93 ps to 101 ps because their drains load the rail, and was dropped. The header and footer
are now 12.0 and 8.0, a compromise with the RUN and RUN_B load.

2.10 Latch switch at the drain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A latch NMOS that conducts while running has its channel at the potential of
the rail it drains, so its gate capacitance sits between the two rails, which
swing in opposite directions. With the source of each latch NMOS on VSS and a
switch on RUN_B between the rail and the latch drain, the gate loads the line
to ground instead. With the 12.0 and 8.0 header and footer at slow_hot, the
1.0 pair without the PMOS pair added 8.1 ps with a 1.0 drain switch (55.3 ps)
and 14.5 ps with separate footers (61.7 ps), and a 2.0 pair with a 2.0 switch
added 13.0 ps. The latch PMOS pair is switched the same way.

2.11 Regeneration with the drain switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs below use the 12.0 and 8.0 header and footer and the drain switch.
The bin is at slow_hot, the resolve at slow_cold for 1 mV either side, and the
stopped current is the supply current of one resolved cell at slow_cold.

.. list-table::
   :header-rows: 1

   * - NMOS pair and switch
     - Pull-ups
     - PMOS pair
     - Bin (ps)
     - Resolve (ps)
     - Stopped (uA)
   * - 1.0, shared footer (2.7)
     - 0.3
     - 0.15
     - 63.7 (slow_cold)
     - 829 and 949
     - 39
   * - 2.0
     - 0.6
     - none
     - 60.2
     - 562 and 625
     - 74
   * - 2.0
     - 0.6, L 0.3
     - none
     - 61.4 (slow_cold)
     - 741 and 891
     - 41
   * - 2.0, header 9.0 and 6.0
     - 0.6
     - none
     - 64.8 (slow_cold)
     - 556 and 602
     - 74
   * - 2.5
     - 0.5
     - none
     - 64.3 (slow_cold)
     - 567 and 667
     - 62
   * - 2.0
     - 0.6
     - 0.15
     - 62.8 (slow_cold)
     - 582 and 640
     - 74
   * - 3.0
     - 0.9
     - none
     - 68.3
     - 431 and 464
     - 111
   * - 3.0
     - 0.6
     - 0.15
     - 69.3 (slow_cold)
     - 506 and 589
     - 74

The waveforms show where the time goes. At the RUN edge the tap is still
moving, and the differential keeps falling toward zero for about 200 ps after
it. The forward device that is on ties each rail to the floating VH or VL
node, whose charge carries the transition on after the header and footer are
off, and whose capacitance the latch must then move with the rail. The
differential then grows by about 2.7 times every 50 ps from the metastable
point near 0.73 V, and the low rail settles last, against the pull-up, at
0.07 V. A wider header stores more charge on VH, so the bin and the resolve
still trade against each other, now at a better product than in 2.7. The
pull-ups on the low rails draw the stopped current, which rises with their
width. With the 3.0 pair, 0.6 pull-ups draw 216 uA a cell at fast_cold, and
0.9 pull-ups 319 uA (section 3).

2.12 Committed sizing
~~~~~~~~~~~~~~~~~~~~~

Forward inverters 2.0/3.0 with a shared 12.0 header and 8.0 footer, a latch
NMOS pair of 3.0 with 3.0 drain switches on RUN_B, a latch PMOS pair of 0.15
with 0.3 drain switches on RUN, and 0.9 pull-ups on RUN. The minimum PMOS pair
is kept, so that the latch is a pair of cross-coupled inverters, at a cost of
about 1.4 ps of bin and 20 ps of resolve. This sizing favours the resolve,
which missed its row by a factor of 2.7 in 2.7, over the bin, which moves from
74.1 ps to 69.7 ps on the cell bench. Both rows stay unmet. The line spans
more than four clock periods at slow_hot, as it did with 2.7.

Each cell now loads RUN_B with 18 um of gate and RUN with 10.4 um, against
8 um and 4.9 um in 2.7, so the leaf drivers of the stop tree carry about
twice the load they were sized for.

3. Bench runs
-------------

The committed benches gave the figures below for the sizing of 2.12, each run
through signoff at one corner. The cell bench places one cell between line
neighbours, with RUN and RUN_B each from two sg13g2_inv_16 in parallel, which
stand for one leaf driver of the stop tree. The cell current is the running
supply current of one cell, and the stopped current is that of one resolved
cell.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - CPU time
   * - cell
     - typical
     - bin 44.2 ps, resolve 343 ps, 51.1 uA a cell, 193 uA stopped
     - 3.2 min
   * - cell
     - slow_cold
     - bin 70.0 ps, resolve 454 ps, 44.9 uA a cell, 114 uA stopped
     - 3.3 min
   * - cell
     - slow_hot
     - bin 69.7 ps, resolve 502 ps, 44.7 uA a cell, 111 uA stopped
     - 3.3 min
   * - cell
     - fast_cold
     - bin 29.6 ps, resolve 301 ps, 58.3 uA a cell, 319 uA stopped
     - 3.1 min
   * - line
     - typical
     - span 3.21 ns, bin 45.2 ps, line current 4.11 mA
     - 6.9 min
   * - line
     - slow_hot
     - span 5.08 ns, bin 71.5 ps, line current 3.10 mA
     - 6.7 min
   * - line
     - fast_cold
     - span 2.15 ns, bin 30.2 ps, line current 4.70 mA
     - 7.5 min

The delay spread from slow_hot to fast_cold is 2.35 on the cell bench and 2.37
on the line. The bin
misses the 50 ps row at slow_hot by 21.5 ps and the resolve misses the 300 ps
row at slow_cold by 154 ps, so both stand as unmet with these figures. The
line bin is 1.8 ps above the cell bench because the line adds 0.5 fF of wire
to every rail. The line current at typical is within the 4.3 mA budget. Note
that the resolve at slow_hot (502 ps) is longer than at slow_cold, and that
the stopped current of the 75 cells is about 8.5 mA at slow_cold and 24 mA at
fast_cold, so the line should not be left stopped longer than the readout of
TAP needs.

The sizing of 2.7 gave the figures below on the same benches, with RUN and
RUN_B from one sg13g2_inv_16 each.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - CPU time
   * - cell
     - typical
     - bin 46.9 ps, 46.6 uA a cell (run stopped by the fault in 3.1)
     - 45 s before the bisection
   * - cell
     - slow_cold
     - bin 74.8 ps, resolve 824 ps, 41 uA a cell
     - 3.9 min
   * - cell
     - slow_hot
     - bin 74.1 ps, resolve 900 ps, 41 uA a cell
     - 4.0 min
   * - cell
     - fast_cold
     - bin 31.4 ps, resolve 423 ps, 53 uA a cell
     - 3.2 min
   * - line
     - slow_hot
     - span 5.11 ns, bin 72.0 ps, line current 2.72 mA
     - 8.6 min
   * - line
     - fast_cold
     - span 2.13 ns, bin 30.0 ps
     - 9.7 min

3.1 Bisection lost its resolution
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cell run at slow_cold failed with "bisection did not converge". An
ngspice vector passed through a control variable (``$&``) keeps six digits, so
a stop time near 3 ns moved in 1 fs steps at best and the bracket could not
narrow below the 9 fs check. The stop time is now a base, set once, plus a
small offset that carries the bisection, and both the cell and latch benches
use it.

3.2 Bin gradient along the line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the sizing of 2.7 the line bin at slow_hot fell from 76.7 ps over taps 0
to 8 to 69.0 ps over taps 56 to 64 on rising edges. Taps 64 to 71 read
53.9 ps, but that step
compares a rising edge on OUT_P with one on OUT_N, and the two rails had drifted
about 100 ps apart. The low pulse on the OUT_P rail widened from 515 ps at
tap 0 to 593 ps at tap 64. The same step with both edges averaged gives
68.1 ps, so the tail dummy was not the cause. With the sizing of 2.12 the first
and last steps read 71.6 ps and 71.3 ps, and the low pulse stays between 505 ps
and 515 ps. The drift went with the floating shared nodes LF and LH of 2.7,
which are gone, so the tail dummy is left as it was. The line bench now prints
the first and last steps with both edges (bin_head_ps and bin_tail_ps).
