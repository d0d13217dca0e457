=======================
LUZEM design failures
=======================

Each design failure met while building the first cut is noted below with its cause and its
fix. Figures come from the schematic, at the corner and in the bench named with them.

1. Delay cell, tap buffer and line
==================================

1.1 Scope
---------

These notes cover the latching delay cell, the tap buffer and the 75-cell line.
Sizing attempts 2.1 to 2.7 were run on a scratch chain of nine cells (clock from
kit inverters, RUN and RUN_B from two sg13g2_inv_16 cells, taps on both rails)
outside signoff, with the kit models at the named corner. The balance point was
found by bisection on the stop time and 1 mV was converted to time with the
running differential slope. Section 3 holds the runs of the committed benches.

1.2 Sizing attempts
-------------------

The attempts below are listed in the order they were run. Widths are in um,
forward inverters as NMOS/PMOS, and every device has the minimum length.

1.2.1 Stacked inverter with a plain CMOS latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Forward inverters 0.5/1.0 with their own 2.0 header and 1.0 footer, a CMOS
latch of 0.5/0.3 with a 1.0 footer and 0.6 header, and kit sg13g2_nand2_1 cells
as tap loads. The bin was 155 ps at slow_hot. At slow_cold the latch settled at
0.55 V on both rails and was still 60 mV apart after 1.7 ns. The cause is the
one the plan predicted: Vtn + abs(Vtp) is above the supply at slow_cold, so a
CMOS latch held at mid-rail is below threshold. The kit NAND input (about 2.5 fF
on each rail) also doubled the bin. The tap buffer was replaced by a minimum
NAND and inverter of its own.

1.2.2 Common-mode kick from RUN_B
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Equal capacitors of 2 fF and 4 fF from RUN_B to both rails lifted the common
mode to 0.93 V at stop, but the NMOS pair then pulled both rails down together
and the difference shrank from 45 mV to 20 mV within 300 ps. Neither case
resolved within 1 ns at slow_cold. A single kick gives a gain of only about
(Vov0/Vov)^2 while the common mode falls to threshold, after which the pair is
below threshold again. The kick was dropped in favour of a static pull-up.

1.2.3 Pull-up bias too strong
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two PMOS pull-ups gated by RUN (0.6 each) hold the metastable point where the
NMOS pair has overdrive. With a 0.5 NMOS pair the point sat at 0.91 V, where the
pull-ups in triode out-conduct the pair and nothing regenerates. With a 1.0
pair it sat at 0.85 V and the difference grew by only 3x in 350 ps.

1.2.4 Pull-up 0.3, NMOS pair 1.0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The metastable point moved to 0.74 V and the tap resolved in 477 ps and 499 ps
(slow_cold, 1 mV either side). The regeneration time constant was about 60 ps.
With a shared header and footer (4.0 and 2.0) the bin was 119 ps at slow_hot.

1.2.5 Pull-up 0.6, NMOS pair 2.0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Resolve 308 ps and 322 ps at slow_cold, the closest to the latch row of any
attempt, but the bin rose to 168 ps to 182 ps at slow_hot.

1.2.6 Limit of the forward path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the latch and tap buffers removed, a plain inverter chain (0.5/1.0, no
header or footer) gave 42 ps to 44 ps at slow_hot. A 4.0 header and 2.0 footer
on each inverter raised it to 52 ps, one shared 4.0 header and 2.0 footer for
both inverters to 47.5 ps, and a shared 8.0 and 4.0 to 45.6 ps. A capacitor of
up to 100 fF on the shared nodes gave less than 1 ps. Only one of the two
inverters rises at a time, so a shared header serves it at twice the width
for the same area, and the cell uses one header and one footer.

1.2.7 First committed sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

1.2.8 Separate latch footers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

1.2.9 Header and footer of the forward path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the latch removed, the forward path of 2.7 gave 53.8 ps at slow_hot, so
the 50 ps row was already missed before any latch load. Widening the shared
header and footer to 12.0 and 8.0 gave 46.4 ps, and 24.0 and 16.0 gave
42.7 ps, while a wider forward PMOS did not help (56.3 ps with 4.0 and the 2.7
header). Moving the RUN devices next to the rail, one pair per inverter, gave
93 ps to 101 ps because their drains load the rail, and was dropped. The header and footer
are now 12.0 and 8.0, a compromise with the RUN and RUN_B load.

1.2.10 Latch switch at the drain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A latch NMOS that conducts while running has its channel at the potential of
the rail it drains, so its gate capacitance sits between the two rails, which
swing in opposite directions. With the source of each latch NMOS on VSS and a
switch on RUN_B between the rail and the latch drain, the gate loads the line
to ground instead. With the 12.0 and 8.0 header and footer at slow_hot, the
1.0 pair without the PMOS pair added 8.1 ps with a 1.0 drain switch (55.3 ps)
and 14.5 ps with separate footers (61.7 ps), and a 2.0 pair with a 2.0 switch
added 13.0 ps. The latch PMOS pair is switched the same way.

1.2.11 Regeneration with the drain switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

1.2.12 Committed sizing
~~~~~~~~~~~~~~~~~~~~~~~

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

1.3 Bench runs
--------------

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

1.3.1 Bisection lost its resolution
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cell run at slow_cold failed with "bisection did not converge". An
ngspice vector passed through a control variable (``$&``) keeps six digits, so
a stop time near 3 ns moved in 1 fs steps at best and the bracket could not
narrow below the 9 fs check. The stop time is now a base, set once, plus a
small offset that carries the bisection, and both the cell and latch benches
use it.

1.3.2 Bin gradient along the line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

2. Latch and mismatch benches
=============================

2.1 Benches
-----------

The latch bench stops the running line with the real stop tree and finds, by
bisection on the stop time, the balance point of tap 0 (cell 2, even) and tap 1
(cell 3, odd) on the second clock edge. The running line sets the common mode
at which the rails cross. The stop is then moved by 1 mV either side, converted
to time with the running differential slope, and the time from the RUN0 edge to
both rails within 10% of the supply is printed as ``resolve_ps``, the worse of
the four. A bisection that ends wider than a quarter of 1 mV, or a 1 mV run that
resolves to the wrong side, fails the run.

The mismatch bench drives the line from the start converter and the stop tree,
with a kit flip-flop D input and 3 fF of route on every TAP, and stops it eight
times, 2.5 periods apart. ``benches/mismatch_figures.py`` reads the waveforms and
prints the figures below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Figure
     - What it covers
   * - ``edges``
     - For each stop, the rising-edge matches of the encoder (three-tap majority,
       then taps 1,1,0,0 from tap 0 upwards) within half a period of the newest
       one, read from TAP just before the line is released. The count furthest
       from 1 is printed.
   * - ``dnl_lsb``
     - Worst of abs(bin/mean - 1) over the bins of one clock period from tap 0,
       for the rising and the falling clock edge. Each bin is the difference of
       the rail crossing times of two taps in the running line, less the
       difference of their freeze times (mean of the RUN fall and RUN_B rise of
       their leaf, from the first stop).

The DNL figure leaves out the offset of each tap latch, the tap buffer and the
capture flip-flop. It holds the mismatch of the cells and the skew of the RUN
leaves, but not the RC of a leaf strap, which the schematic does not have.
The edge count is read within one period of the freeze, while the logic
registers TAP two cycles after the stop, so it is the harder case.

2.2 Bench runs
--------------

The runs below used the schematic netlists of the cells. The cell column names
the delay cell, either the first sizing (NMOS latch pair 1 um with a 2 um
footer) or the second (stacked 3 um NMOS pair switched by RUN_B, 12 um header,
8 um footer). The seed 1 run with the second cell used the stop tree as it
stood before its drivers were widened. CPU time is that of one ngspice process
on a shared machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Cell
     - Figures
     - CPU time
   * - latch
     - slow_cold
     - second
     - ``resolve_ps`` 461.5 (tap 0 at -1 and +1 mV: 419.6 and 461.5, tap 1:
       411.4 and 453.3). Rails cross at 0.50 V (tap 0) and 0.62 V (tap 1).
     - 29.7 min
   * - mismatch, seed 1
     - slow_hot
     - first
     - ``edges`` 1, ``dnl_lsb`` 0.075 (falling edge 0.048), bin 75.6 ps over 14
       bins, RUN leaf skew 1.1 ps, no tap between 10% and 90% at the read
     - 17.3 min
   * - mismatch, seed 1
     - slow_hot
     - second
     - ``edges`` 1, ``dnl_lsb`` 0.036 (rising edge 0.025), bin 71.7 ps over 14
       bins, RUN leaf skew 1.8 ps, no tap between 10% and 90% at the read
     - 22.2 min
   * - mismatch, no mismatch models
     - slow_hot
     - second
     - ``edges`` 1, ``dnl_lsb`` 0.010 (falling edge 0.010), bin 71.5 ps over 14
       bins, RUN leaf skew 2.5 ps, no tap between 10% and 90% at the read
     - 13.0 min

The latch row (at most 300 ps) is missed by 162 ps. Both taps balance 21.3 ps
before the stop that lands RUN0 on the crossing, and 1 mV is 35 fs to 37 fs of
stop time, so each bisection took 15 steps.

2.3 Failures
------------

2.3.1 Latch bench run time
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first latch bench followed taps 36 and 37 on the first clock edge, with two
runs to measure the crossing and the tree delay, two runs to check the bracket,
14 bisection steps and two 1 mV runs per tap, each about 4 ns long. Its first
3.5 ns run took 4.4 min of CPU at slow_cold, so the bench would have taken about
2.5 h. It now measures taps 0 and 1 on the second edge (runs of 2.2 ns to 2.8 ns
in place of 4.6 ns), takes the crossings and the tree delay from one run, knows
the bracket ends from the sign of the running slope, and proves convergence
with the two 1 mV runs instead of two bracket runs. Only taps 0 and 1 drive a
flip-flop. The other taps carry 4.5 fF of kit capacitor, which halves the time of
each run. The whole bench took 29.7 min at slow_cold. The line with its tree
runs at 35 s to 49 s of CPU per simulated ns with 72 flip-flop loads, and at
about 22 s with two, against the 12 s of the plan.

2.3.2 Stop placed by the tree delay from the wrong node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The latch bench, before and after the change of 3.1, placed the stop with the
delay from the STOP net to RUN0
(539 ps at slow_cold), but moved the stop source, which lies a kit buffer
earlier. The RUN0 edge then came 120 ps late and the bracket missed the balance
point. The delay is now taken from the source (665 ps). A scan of the stop time
also showed that the cell keeps switching after RUN0 falls, so the bracket
reaches from 120 ps before to 60 ps after the stop that lands RUN0 on the
crossing.

2.3.3 ENABLE pulse too short for the stop latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A mismatch run with ENABLE low for 0.2 ns between stops never cleared the stop
latch (slow_hot, tree alone and whole line). QB rose to 0.17 V only. With 0.55 ns
RUN came back, but HOLD stayed above 0.75 V, and the next stop set 80 ps early
from a half-cleared latch. The tree alone at slow_hot and slow_cold showed that
HOLD needs about 0.8 ns of ENABLE low, that RUN returns about 0.95 ns after
ENABLE falls, and that a stop less than about 0.3 ns after ENABLE rises sets up
to 0.19 ns late. With a set time of 0.66 ns from the stop source, stops 1.5
periods apart leave no room for a full clear and a clean set, so the stops are
2.5 periods apart, which keeps the two clock phases. ENABLE is low from 0.75 ns
to 1.55 ns after each stop. In the whole-line run of seed 1 at slow_hot every
stop then set in 652 ps to 656 ps and RUN stayed low for 1.03 ns, close to one
period, so the clock record in the line keeps its phase across the freezes.

2.3.4 Edge lost beyond one period
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first measurement script followed each edge through all 40 saved taps, but
the first freeze comes before the edge reaches the far taps, so it failed with
"edge lost between taps". It now stops once the edge covers one period. A
test with rails that stop moving covers it.

2.3.5 HOLD falls before RUN rises
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the stop tree of widened drivers, HOLD falls about 0.1 ns before RUN rises
after each clear (slow_hot, no mismatch models), and TAP follows HOLD down. The
script read the word 10 ps before RUN rose and found HOLD at 0.91 V, so it
failed. It now reads 10 ps before the earlier of RUN rising through 10% and
HOLD falling through 90%, and gives ``edges`` 1 and ``dnl_lsb`` 0.010 on that
run. Note that HOLD then takes about 0.5 ns to rise from 0.47 V to 1.0 V.

2.3.6 Other traps
~~~~~~~~~~~~~~~~~

- In an ngspice ``let``, ``<`` and ``>`` redirect output to a file, so a
  comparison must be written with ``lt`` and ``gt``. In ``if`` and ``while``
  they work.
- ``signoff sim`` on a bench whose rows have samples starts every sample at
  once, and ``--samples 1`` is refused. One sample was run from the deck that
  signoff writes, by hand, to keep to two ngspice processes.

3. Stop comparator and stop tree
================================

3.1 Mirror load on the input pair
---------------------------------

The first comparator was the usual two-stage form, an NMOS pair with a PMOS
current-mirror load (16/0.3 um diode) followed by a PMOS common-source stage.
At the 150 mV input common mode (VDD - 37.5 mV) the diode held the pair drains
about 0.6 V below VDD, so the pair sat in triode at every corner (Vds 0.10 V
against Vdsat 0.19 V at typical, in an operating-point run of the comparator
alone). The output stage never switched in the transient. The pair now has
PMOS triode loads with their gates at VSS. The balanced drop is 0.20 V at
typical and 0.29 V at slow_cold, and the pair keeps Vds 0.40 V against Vdsat
0.13 V at slow_cold.

3.2 Slow second stage behind the triode loads
---------------------------------------------

A mirror-loaded second stage of 40 uA behind the triode loads had to swing its
output node from VDD down to the PMOS threshold before the output stage moved.
The comparator alone gave delays of 330 to 375 ps and a walk of 45 ps at
typical.
The second stage now has diode loads with small swings, and a PMOS mirror pair
with an NMOS mirror drives F with push-pull current. The decision is then taken
at the balance of two mirrored currents, which tracks the differential zero
crossing.

3.3 Diode loads with triode shunts on the input pair
----------------------------------------------------

Diode loads shunted by triode PMOS on the input pair either left the pair in
triode at slow_cold (Vds 0.04 to 0.16 V against Vdsat 0.16 to 0.21 V, for
shunts of 0.3 to 0.7 um), or with a 1 um shunt left 34 nA in the diode at
typical, so F stayed at VDD. This form was dropped for item 2.

3.4 Delay that depends on the idle time
---------------------------------------

With the diode loads of the second stage fully steered, the idle diode and the
NMOS mirror node H drifted towards the rails for nanoseconds. The first stop
after the operating point came 80 ps later than the same amplitude 0.7 ns after
a falling edge (404 against 323 ps at slow_cold), and the full-steered input
node fell to 0.32 V. A 5 uA keep-alive current on each diode and a PMOS diode
clamp on each input drain were added. The first and the later 400 mV stops now
agree within 2.5 ps at every corner.

3.5 Input load width against the corners
----------------------------------------

The triode load sets the first-stage gain, which is highest at slow_cold and
lowest at fast_cold. With 0.8 um loads the second-stage tail was squeezed at
the slow corners (walk 245 ps at slow_cold), and with 1.2 um loads and an 8 um
pair the gain at fast_cold was too low (walk 23 ps). A 60 uA second stage gave
a walk of 18 ps at slow_hot on the comparator alone, and 40 uA gave 13 ps with
less current, so the second stage is 40 uA.

On the full bench the comparator output inverter, loaded by the tree input,
added 10 ps of walk at fast_cold (22.5 ps). F now drives a 1 um inverter and
two more stages. The estimated wire loads then raised the walk at slow_hot to
20.8 ps with a 12 um pair and 1.1 um loads. A 16 um pair with 1.2 um loads
gives 16.0 ps at slow_hot and 15.6 ps at fast_cold. Widening the bias unit to
2 um, for a lower tail Vdsat, made slow_hot worse (21.5 against 18.7 ps on the
comparator alone) and was not kept.

Note that the second-stage tail (MT2) sits at the edge of saturation at
slow_hot (Vds 0.21 V against Vdsat 0.22 V), and the second-stage pair at
fast_cold (Vds 0.13 V against 0.14 V), both at balance. Their cost is inside
the walk figures.

3.6 RUN edge rate
-----------------

The first tree drove each leaf with one 6/3 um inverter from the trunk. In this
kit an inverter with a fanout of four takes about 57 ps at typical, and the
tree bench gave RUN edges of 150 ps (10 to 90%) at typical. Each leaf now has
a pre-driver (24/15 um) and a 40/25 um driver, with a 60/42 um trunk. The worst
edge is 39.6 ps at slow_hot against 40 ps, so there is little margin. The
leaf load is still the 6 fF a cell estimate.

3.7 Slow clear
--------------

With a 0.5 um clear PMOS on QB, QB rose 600 ps after ENABLE fell at slow_hot,
because QB carries the whole split load. The tree bench then found the latch
still set 1.06 ns after ENABLE fell (three latch errors). The clear PMOS is
now 2 um.

3.8 RUN against RUN_B skew
--------------------------

After the cross-coupled pair aligns the first stages, the RUN chain has two
falling (NMOS) transitions and the RUN_B chain two rising (PMOS) ones. With a
P/N ratio of 2 everywhere, RUN arrived 13 ps after RUN_B at slow_hot. Widening
the trunk and leaf NMOS overshot to RUN 7 ps early. The trunk NMOS alone is now
42 um, and the skew over all 18 leaf nodes is 1.2 to 3.9 ps over the corners.
Note that widening the first stages to 20/12 um put 39 ps between X and Y,
which the cross-coupled pair could not absorb (skew 40 ps), so the split and
first stages keep their sizes.

3.9 Bench traps
---------------

Three traps of the ngspice control language were met in the tree bench:

- `>` and `<` inside `let` are taken as output redirection, so the latch checks
  use `gt` and `lt`.
- `e` is the constant 2.718, so a vector named `e` reads as that constant.
- A measure in a loop keeps the vector of the previous pass when it fails, so
  each pass removes its measures with `unlet`.

The comparator bench first ended 0.8 ns after its last stop. At slow_hot the
stop to RUN delay is about 1 ns, so that stop was missed and signoff voided the
run. The transient now runs to 23.5 ns.

4. Start converter and conversion logic
=======================================

4.1 Start converter skew, first sizing
--------------------------------------

The first sizing had a 0.6 um pass gate (NMOS and PMOS) against a first
inverter of 0.6/1.2 um, with keepers of 0.3/0.6 um. The pass gate was too weak
to pull B up, so CLK_N fell late. The start bench gave a rising-edge skew of
-11.6 ps at typical, -19.5 ps at slow_hot and -22.5 ps at slow_cold, against
3 ps. The pass gate PMOS was widened to 1.3 um and the first inverter PMOS to
1.35 um to balance the falling edge, and both keeper pairs were strengthened
(0.5/1.0 um on A and B, 0.4/0.8 um on the outputs). The worst skew is now
0.74 ps, at slow_cold.

4.2 Measures in a signoff deck
------------------------------

Derived figures written as `.meas tran NAME param='...'` lines failed in ngspice
45 with "insertnumber: fails" under `signoff sim start`, and the batch run
repeated the transient after the control block. The measures were moved into
the control block with `meas` and `let`, the threshold taken from the supply
vector, and the block ends with `quit`. A missing crossing leaves its vector
undefined, so the derived lines fail the run rather than print a stale value.

4.3 d_cosim output delay
------------------------

The first co-simulation run put every ENABLE edge one clock cycle late (ENABLE
fell at edge n + 4 after ARM, against n + 3 in Icarus). An event print of the
clock, ARM and ENABLE showed that each output change followed its clock edge
by exactly 1 ns, which is the default output delay of d_cosim. The model line
now sets `delay=1p`, and cosim_smoke then gives ENABLE at n + 3 and E0 at n + 7.

4.4 Wide ports in vlnggen
-------------------------

`make cosim` first failed in g++ with "VL_DATA was not declared" on the 84-bit
input. Verilator declares a port wider than 64 bits as a word array, which the
header parser of vlnggen does not cover, and its shim sets a bit with a shift
of a 32-bit int, so any port wider than 32 bits would be garbled even where it
compiles. luzem_cosim takes din[83:0] as three ports of 20, 32 and 32 bits in
that order, which vlnggen lists in declaration order, so the SPICE node list is
unchanged. tests/logic/cosim_bus.sp proves the order with a walking one.

4.5 Two Verilator libraries in one run
--------------------------------------

A bus check placed in cosim_smoke beside luzem_control crashed ngspice (exit
code -11) while the second library was set up. Both libraries define the same
class and entry points, so the second one binds to the first. The bus check
runs in its own deck (`make cosim-bus`).

4.6 Counters released by ENABLE
-------------------------------

With A and B held at 0 while ENABLE was low, ENABLE rising on E0 made A miss
E0, while ENABLE rising half a cycle earlier did not. In the rising setting
the stop sweep case1_enable_rise gave 43 words of 60 with COARSE one low, and
case1_enable_fall gave none. A is now released by its own flip-flop one cycle
before E0 and B by a falling-edge copy of it half a cycle before E0, in both
settings, and both sweeps pass.

4.7 Counter choice for delta_0 above T/4
----------------------------------------

The window rule of the plan (A where the phase lies between delta_0 + T/4 and
delta_0 + 3T/4, otherwise B plus one where B had not counted that period)
does not wrap at the period. With a 45 ps bin, the delta_0 sweep failed from
delta_0 = 33/64 upwards, with 1 to 34 wrong words per 40 stops (34 at 63/64),
and the falling-edge setting failed 8 of 40 at 42/64 and 30 of 40 at 63/64.
The encoder now reads the counter whose change lies farther from the stop,
modulo the period, and corrects it to the count of the FINE edge. Every code
from 0 to 63 in steps of 3 passes.

4.8 Duty cycle and the half period
----------------------------------

A phase taken from the half period between the newest edges carries the duty
error of CLK. With the window rule on the half period, the 45% and 55% duty
runs with 200 ps of latency error failed 1 to 3 words of 100 in four of eight
cases, and the distance rule on the half period alone failed in five. The
encoder now takes the period from a second edge where the line holds one,
keeps the last such figure for conversions where it does not, and reads an edge
at tap k as k - 0.5 bins old. All eight cases pass.

4.9 Overrun marker order
------------------------

The continuous test with serial readout failed at frame 14, where a word
stood before the overrun marker that should have preceded it. A word that
arrived when the FIFO had just freed a slot was written ahead of the marker.
The marker now goes in first, and a word arriving in the same slot is counted
as lost in the next marker.

5. Whole circuit
================

5.1 CPU time of the whole-circuit bench
---------------------------------------

The first top bench loaded every TAP net with a whole sg13g2_dfrbp_1, ran at a
reltol of 1e-4 and armed a conversion every 12 cycles to 122 ns. The timed run
at slow_cold reached 78 ns after 37 minutes of CPU time (29 s per simulated ns)
and was stopped, because the whole run would have taken about an hour against
a 40-minute bench limit. On a 16 ns piece of the same run at slow_cold, the 72
load flip-flops took 453 s against 204 s with kit sg13g2_inv_1 inputs as the
loads, and reltol 1e-3 took 342 s against 453 s. The bench now loads each TAP
with a kit sg13g2_inv_1 input (heavier than the flip-flop's D pin), runs at the
default reltol, arms every 11 cycles and ends at 112 ns.

5.2 Per-conversion bin estimate
-------------------------------

The first judge of the top bench scaled each code by a bin taken from that
conversion's newest rising and falling edge alone. The half period is then
whole taps, 10 or 11 at typical, so the bin moved by 10% from one conversion to
the next, and the offset of interval against stop spread over 83 ps in the
first typical run. The bin now comes from every edge in each TAP word and is
averaged over the run, and the spread fell to 63 ps on the same record.

5.3 Supply current window
-------------------------

The first top bench averaged the core current from the ENABLE edge at the core,
which lags E0 at the CLK pin by the counter latency and the output cell (about
0.62 ns at typical). For a stop 0.40 ns after E0 that window was 0.56 ns long,
and the stop path's own charge gave 8.8 mA. E0 is the clock edge at the CLK
pin, so the window now starts there, and the bench fails if ENABLE does not
rise within 1 ns after the scheduled E0.

5.4 Stop tree against the real cell load
----------------------------------------

The stop tree was first sized for 6 fF of gate a cell on RUN and RUN_B. The
delay cell has 18 um of gate on RUN_B and 10.4 um on RUN (28 fF and 17 fF at
1.57 fF/um, from a charge run at typical). With those loads the tree bench gave
56 ps edges and 13 ps of skew at typical. Doubling the leaf drivers and
pre-drivers gave 39 ps edges but 23 ps of skew, because the RUN_B trunk rises
through its PMOS into twice the pre-driver gate. The RUN_B trunk PMOS was
widened from 60 um to 96 um, which gave 36 ps and 3.1 ps at typical and 57.5 ps
and 5.8 ps at slow_hot, where the edge still misses the 40 ps target.

6. Delay cell study of the second cut
======================================

6.1 Scope
---------

The first-cut cell missed both of its rows at once (section 1). Three latch
families were then worked in parallel on single-cell benches of eight or nine
cells, each clocked by the start converter, with tap buffers on both outputs,
RUN and RUN_B from kit inv_16 drivers and the strap load of a segment, and the
kit models at the named corner. The balance point was found by bisection on
the stop time (15 to 18 steps) and 1 mV was converted to stop time with the
running differential slope. Resolve is from RUN at the cell (50%) to both
outputs within 10% of the rails, the worse of 1 mV either side. These scratch
benches were run outside the project and are not committed. A second round
reworked the chosen family. Widths are in um, inverters as PMOS/NMOS.

6.2 Candidates
--------------

The table below gives the final figure of each candidate, schematic, at the
corner named.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Quantity
     - (a) interpolated
     - (b) kicked latch
     - (c) sampler
     - (c2) windowed sampler
   * - LSB at slow_hot, ps (row 50)
     - 69.5
     - 67.1
     - 50.38
     - 50.28
   * - LSB at fast_cold, ps, and span
     - 30.2, 2.17 ns
     - 28.4, 2.04 ns
     - 21.07, 1.517 ns
     - 21.02, 1.514 ns
   * - Resolve from 1 mV at slow_cold, ps (row 300)
     - 549 (main tap), 477 (interpolated)
     - not resolved after 1.30 ns
     - 477
     - 518
   * - Regeneration time constant at slow_cold, ps
     - 46 to 50
     - 201 to 221
     - 7 to 15 (sampler)
     - 4.8 (output buffer edge)
   * - Rail movement after RUN at slow_cold
     - 135 to 160 ps to the balance minimum
     - rails cross 100 to 150 ps after RUN
     - -74 mV of common mode in 50 ps
     - -117 mV of common mode in 50 ps
   * - Current 1 ns after RUN, typical / slow_hot / slow_cold / fast_cold, uA
     - 2.86 / 2.75 to 2.86 / 2.55 to 2.70 / 2.84 to 2.87
     - not run / no valid figure (unresolved)
     - 1.18 / 0.83 / 0.70 / 2.47
     - 0.86 / 0.51 / 0.43 / 1.48
   * - RUN and RUN_B gate a cell, um (target 10)
     - 16.8 for a pair of taps, 20.8 with PULL_B
     - 13, plus 20 fF of MIM on each line
     - 11.45 (segment gate shared)
     - 9.05
   * - Line running current at typical, 72 taps
     - 4.73 mA
     - 3.01 mA
     - 2.68 mA
     - 2.67 mA
   * - Interpolated edge error, worst systematic
     - 0.13 LSB (mismatch not run)
     - not applicable
     - not applicable
     - not applicable

Cell delay sigma from mismatch was measured for no candidate.

6.3 Family (a), a line of two LSB interpolated by a second row
--------------------------------------------------------------

Main cells of 3.0/2.0 with a shared 5.0 header and 3.0 footer, an interpolating
row of tied half inverters (0.7/0.45 each) driven from main taps k and k + 1, an
NMOS latch of 3.0 (2.0 on the second row) with a footer on RUN_B, and pull-ups
on a new control line PULL_B that pulls the frozen rails toward 0.75 V for 290
to 635 ps after RUN. Attempts in order: cutoffs next to each rail (200 ps a
main cell at slow_hot, rails stopped switching); the same with forward 4.5/3 and
up to 9/6 cutoffs (131 to 173 ps, dropped because the series cutoff doubles the
stage resistance); a shared header and footer with a 1.5 latch (main cell 109 ps,
LSB 55.0 ps, interpolated edges 0.24 to 0.33 LSB late); a first PULL_B from a
NAND2 and inverters (tau near 80 ps, run stopped); a 3.0 latch on both rows
(LSB 68.0 ps, edge error 0.61 to 0.69 LSB); the committed sizing above; a
shorter PULL_B from a dlygate4sd1 (pulse ended with the tap 23 mV apart, neither
1 mV run resolved in 1.35 ns); a light latch of 1.5/1.0 (LSB 54.6 ps, resolve 1015
and 1261 ps). The latch width sets the trade: halving it buys about 15 ps of LSB
and costs about twice the resolve.

6.4 Family (b), a latch with a source kicked past the rails
-----------------------------------------------------------

The first-cut forward path with a 1.0 NMOS and 0.5 PMOS latch whose sources sit
on nodes kicked 0.28 V below VSS and 0.33 V above VDD by 20 fF MIM capacitors
from RUN and RUN_B, with 30 fF reservoirs. Attempts in order: the bin with the
latch in place at the 10 um budget (bare forward path 53.1 to 54.9 ps at
slow_hot); the latch load on the bin (7.1 ps for 0.5/0.3, 13.3 ps for 1.0/0.5);
cutoffs shared over 2, 4 and 8 cells (50.6, 48.0 and 46.4 ps, but with 8 the
shared nodes kept the line moving after RUN and both stop brackets froze to one
state); kicks of 3, 4 and 10 fF (time constants of 500 ps or more, and 0.53 V
above VDD on KP); the kept 20 fF kick (tau near 210 ps, nothing resolved in
1.3 ns). A kick is a one-off charge, spent before the rails reach balance, and a
latch with the 500 uS that 29 ps needs costs far more bin than the line allows.

6.5 Family (c), a sampler at each tap
-------------------------------------

Forward inverters 3/2 on segment rails VH and VL, switched by one header (36) and
footer (18) a RUN leaf, and a double-tail sampler in each cell: a 0.3 NMOS input
pair on the rails, precharged to VDD while running, whose tail is kicked below
VSS by RUN through a 0.5 x 1 um gate, and a full-rail second stage that starts
at VSS and whose winning output clears its own first-stage node. Attempts in
order: a StrongARM with per-cell cutoffs (bin 69.6 ps, no resolve in 1.1 ns, tau
125 to 151 ps); a sweep of the forward path (per-cell cutoffs of 6/3 cost 12 to
15 ps against none, a segment-shared header and footer recovered it, 50.4 ps);
the StrongARM on the shared line (49.85 ps, no resolve, tau 90 to 99 ps); an
input pair parallel to the latch (static path, then a stall near 0.55 V);
double tails of three sizings (701, 663 and 716 ps); a first-stage keeper (581 ps,
but 22.8 uA once stopped at fast_cold); the committed cell, whose winning output
clears its first-stage node (477 ps). Its time is lost in a stall near balance:
the shared segment rails keep feeding the edge, so the rails cross 15 to 20 ps
after RUN and swing a whole transition while the first stage integrates.

6.6 Second round of family (c)
------------------------------

The sampler was given an aperture: the input pair reaches DP and DN through two
0.5 switches gated one inverter after RUN_B, and two more local inverters
discharge DP and DN and wake a minimum latch on a kicked source, buffered to the
outputs. At balance DP and DN then stayed within 4 mV through the rails' swing,
but the stall moved into the second stage, which waits 100 to 150 ps for its
wake and then passes through mid-rail. Attempts: a windowed input with the
latch on DP and DN (955 and 1078 ps); the window with the first second stage
(no resolve in 1.2 ns); a second-stage latch on a kicked source (656 and 635 ps);
window switches next to DP and DN with a larger latch (no resolve); a minimum
buffered latch (530 ps, and 518 ps delivered); a stronger latch with an earlier
discharge (520.5 ps). A MOS capacitor on VH and VL left the bin unchanged, so the
droop of the segment rails does not cost the bin.

6.7 Choice and analysis
-----------------------

No candidate meets both mean_bin and latch_resolve. Family (c) as first
delivered is kept, because it has the larger worse margin: its bin misses by
0.8% and its resolve by 59%, against 34% and more than 300% for (b), and 39% and
83% for (a). It also meets the stopped current at every corner, the span and
the running current, and needs no control line beyond RUN and RUN_B. The second
round reached a smaller RUN load (9.05 um) but a longer resolve, so it was not
taken. Every family meets the same limit: a tap caught near balance at slow_cold
sits where the devices that must regenerate it have little overdrive (Vtn + abs(Vtp)
above the supply), and every way found to give them overdrive at stop (a pulse
of pull-up, a kicked source, a precharged sampler) either loads the running line
beyond the bin or stalls until a second event lets regeneration start. The rows
stand pending with these records. The drawn line adds wire that the schematic
estimates left out (5.4 fF on each rail and 10.1 fF on each sampler output
against 1 fF), so the extracted bin is larger than the schematic one.

7. Benches of the second cut
============================

7.1 Operating point of the line with its samplers
-------------------------------------------------

With the sampler cell, the line bench at slow_hot and fast_cold stopped with
"timestep too small" in the transient operating point, after gmin and source
stepping failed, and every node read NaN. The same line converged with ideal
RUN sources, and with the stop tree in a deck of its own, so no single block was
at fault. The mismatch bench failed the same way in both slow_hot samples, and
the first CI run of the top bench failed it at slow_hot on the extracted line.
Every bench that simulates the line now starts from zero with ``uic``. ENABLE
low (or RUN high from kit buffers) clears every latch, and the clock settles the
line within the first nanosecond, before anything is measured.

7.2 Continuous-mode schedule of the top bench
---------------------------------------------

The whole-circuit bench was first written in continuous mode, with the E0 of
each conversion predicted from the stop of the one before. The first run gave
ENABLE 1.55 ns after the predicted E0 of conversion 2, because the logic takes
eight clocks, not seven, from the synchronised STOPPED to the next E0. Worse,
stops on the far edge of A's window are captured within about 50 ps of a counter
change by design, and the sequencer samples STOPPED on those same clock edges,
so a prediction error of a few tens of picoseconds moves E0 by a whole cycle.
The judged conversions now run in ARM mode, where E0 is fixed by the ARM
pulses, and at typical a ninth ARM starts continuous mode against a running
stop clock for the supply over whole conversion cycles.

7.3 Window placement of delta_0
-------------------------------

The first schedule used delta_0 = 24/64. With the counter latency of each
corner's Liberty and the stop path of this tree, STOPPED leads RUN0 by 0.11 to
0.18 ns, and the freeze phase at which A changes is about 0.30 ns at typical,
0.47 ns at the slow corners and 0.22 ns at fast_cold. At 24/64 the hold margin
at typical was negative by about 40 ps. delta_0 is now 28/64, which leaves about
30 ps on the slow setup and the fast hold. The spread of that phase over the
corners, 0.25 ns, is above the T/4 - 50 ps that the plan allows, so the margin
is thin by construction of this stop path.

7.4 Latch bench at 1 mV on the slice
------------------------------------

On the extracted slice at slow_cold, 1 mV is about 26 fs of stop time (38.6 mV
per ps at the crossing). The bisection settled on a balance point, but the run
1 mV below it landed on the other side, so the decision is not held to 1 mV
against the run-to-run spread of the integration. The bench now prints that and
still counts the resolve time of such a run. In the first CI run the 1 mV run
then did not resolve within its 1.2 ns window, so the window is now 2.5 ns.

7.5 Stop tree skew after the cell change
----------------------------------------

The new cell carries more gate on RUN (about 10 um a cell, with the sampler's
PMOS tail) than on RUN_B (4.8 um), the reverse of the first cut. Halving the
RUN_B leaf drivers and trunk to follow the load gave 32 to 47 ps of skew between
RUN and RUN_B at slow_hot, because the RUN_B side then ran early. The first-cut
drivers were restored: 39.0 ps edges and 10.7 ps of skew at slow_hot.

7.6 Regeneration on the drawn slice
-----------------------------------

The single-cell bench gave 477 ps from 1 mV at slow_cold with 1 fF of wire
estimated on each sampler output. The drawn cell carries 10.1 fF there, because
each output runs the height of the cell to its tap buffer, and the latch is
near minimum. On the extracted slice the same cell resolves in 1708.6 ps (tap 0,
the worse of 1 mV either side), and in 1482.7 to 1496.7 ps on tap 1. The row
stays pending. A sampler output buffered inside the cell, so that the latch
nodes stay small, is the next step.

7.7 Sampler held latched into the next conversion
-------------------------------------------------

The first landing CI of the second cut read every conversion after the first
with the FINE of the first (24 at typical, 35 at fast_cold in the work tree's
runs of the whole-circuit bench), and the supply from E0 to STOPPED rose from
3.7 mA in conversion 1 to 7.3 to 7.7 mA in every later one (9.6 to 10.4 mA at
fast_cold). No other bench stops the line more than once, and the single-cell
study started every run from reset. A 24 ns run of the same deck at typical,
with the nodes of cell 2 saved, showed the cause: once RUN rose again for the
flush, the output of each sampler that had gone high stayed high. MFN, whose
gate is that output, held its first-stage node DN at 0.17 V against the
0.15 um precharge PMOS, so MHN never turned on to clear the output, and the
latch's supply node S, left floating when MTP turns off, was pushed to 1.43 V
by the RUN edge through MTP's gate overlap and kept the output up. The fight
between MFN and the precharge PMOS is the static current.

MFP and MFN now pull to RUN instead of VSS. Once stopped RUN is at VSS, so
they do what they did before (hold the losing first-stage node low so that its
MH device is fully off); when RUN rises they can no longer hold that node, and
even help to precharge it, so MH clears the output. No device was added, and
DRC and LVS of the drawn line still pass. In the drawn cell the Metal2 line
that carried VSS to their sources now carries RUN, so the two substrate ties
that hung from it in the same band were removed; the cell keeps its ties in
the band below, and the kit's DRC as signoff runs it still passes. While the line runs both
devices are off either way (their gates are low), and the mean bin at slow_hot
moved from 51.39 ps to 51.38 ps, together with the integration change of 7.9.
On the drawn slice the resolve at slow_cold moved from 1708.6 ps to 1444.2 ps
with the latch bench's settings unchanged, so the change also speeds the
regeneration; why was not worked out.

7.8 NEAR_START window against the arming freeze
-----------------------------------------------

A stop that is already at the stop latch when ENABLE arms it freezes the line
one latch-to-RUN delay after arming. Worked from the bench's own figures
(arming, comparator and stop path delays, line entry), that freeze lies about
0.25 T after E0 plus delta_0 at typical, 0.03 T at fast_cold and 0.56 T to
0.60 T at the slow corners, while the encoder set NEAR_START only below T/4.
At the slow corners such a stop would therefore have been read unflagged,
100 ps or more late. The window is now 11T/16, which also keeps the earliest
window-edge stop of the bench (3T/4 + 20 ps) unflagged. The whole-circuit
results of the second cut had not shown it, because the sampler fault of 7.7
hid every conversion after the first.

The same work showed that the bench's early stop (conversion 2) at fast_cold
reached the latch about 10 ps before arming, because its placement compared
the freeze time, not the arrival at the latch, with the arming time. It is now
placed so that it reaches the latch at least 150 ps after arming.

7.9 CPU time of the line benches
--------------------------------

The first landing CI ran for 7111 s, most of it in the whole-circuit bench
(about an hour a corner) and the sixteen mismatch samples. Step and solver
were then measured on the extracted line at typical (8 ns run, one core):

.. list-table::
   :header-rows: 1

   * - Setting
     - Span
     - Bin
     - CPU
   * - gear, 1 ps step (reference)
     - 2.26857 ns
     - 31.952 ps
     - 819 s
   * - trapezoidal, KLU, 2 ps
     - 2.26859 ns
     - 31.952 ps
     - 449 s
   * - gear, 2 ps (before)
     - 2.26991 ns
     - 31.971 ps
     - 736 s
   * - gear, KLU, 2 ps
     - 2.26991 ns
     - 31.971 ps
     - 505 s
   * - trapezoidal, KLU, 2.5 ps
     - 2.26884 ns
     - 31.956 ps
     - 359 s
   * - trapezoidal, KLU, 3 ps
     - 2.26916 ns
     - 31.960 ps
     - 305 s
   * - trapezoidal, KLU, 5 ps
     - 2.27093 ns
     - 31.985 ps
     - 188 s
   * - gear, KLU, 5 ps
     - 2.27869 ns
     - 32.094 ps
     - 246 s
   * - trapezoidal, KLU, 10 ps
     - 2.27871 ns
     - 32.095 ps
     - 117 s
   * - trapezoidal, KLU, no step limit, chgtol 1e-17
     - 2.27037 ns
     - 31.977 ps
     - 267 s

The gear runs above 1 ps carry a delay error that grows along the line; the
trapezoidal rule converges faster. The span benches now run trapezoidal at
2.5 ps (0.27 ps on the span) and the mismatch and whole-circuit benches at 5 ps.
Letting the truncation error set the step (no step limit) was slower on the
whole-circuit bench, 1317 s against 729 s for its first 30 ns, because its
clock edges never let the step grow. Looser Newton tolerances (vntol 1e-4,
abstol 1e-10) changed nothing. The runs were made outside the project, on
copies of the signoff run folders.

7.10 Equal codes of two window-edge stops
-----------------------------------------

With the sampler fault of 7.7 mended, the whole-circuit bench at slow_hot and
slow_cold read every conversion on its line (0.79 and 0.55 LSB from a line of
slope one) but counted one bad conversion each: the two stops 20 ps either side
of the end of A's window, 40 ps apart, read the same code, and the judge counted
any interval that did not exceed every earlier one as out of order. At a bin of
52 ps two stops 40 ps apart may share a code, so the judge now counts an equal
code as bad only when the two stops are a bin or more apart, and any lower
code as bad as before. Its unit tests hold both cases.

The same runs printed capture margins of -37 ps (slow_hot) and -38 ps
(slow_cold) past the 190 ps setup for stops 20 ps inside a window edge, and
+4 to +14 ps for others: with one delta_0 of 28/64 for every corner the window
edges do not clear the slow setup time. The codes came out right because
d_cosim has no setup check. The margin is not a row of the specification; it
stands in `signoff/pending` as capture_setup_margin.

7.11 Capture clock tree and delta_0
-----------------------------------

The margins of 7.10 follow from the spread of the phase at which A changes,
seen from the freeze of the line: the counter latency after the CLK pin is
291 ps at fast_cold and 668 ps at the slow corners, while the line entry and
the lead of STOPPED over RUN follow it only in part, so the phase spread over
the corners by about 270 ps against the T/4 - 50 ps of the plan. Worked through
with the window T/2 wide, a 190 ps slow setup and a zero fast hold, that left
about 40 ps for every delta_0, less half a bin of quantisation either side.

The bench had STOPPED clocking the capture registers through a 10 ps bridge,
as if the 128 capture flip-flops hung on the analog STOPPED driver. In the
logic they hang on a clock tree of their own. Built from the same kit buffers
as the CLK tree, its insertion delay tracks the counter latency (the OpenROAD
flow of the logic is not built yet). The STOPPED bridge now carries the delay of that tree from the same
Liberty tables as the clock bridge (two sg13g2_buf_8 levels, four buffers of
32 clock pins: 209, 314 and 146 ps at typical, slow and fast), and STOPPED
drives the tree's root buffer. The phase at which A changes then spreads by
about 100 ps, and delta_0 = 15/64 sits about 100 ps clear of both the slow
setup and the fast hold. The flow has to build the STOPPED tree with the
buffer levels of the CLK tree, which `rtl/luzem_control.rst` now states.

With the smaller delta_0 the NEAR_START window, which was counted from E0 plus
delta_0, would have moved 0.2 T earlier and let the arming freeze of the slow
corners (1.04 T after E0) pass unflagged. The window is now counted from E0
alone and reaches 9T/8, the same absolute time as before, and the RTL test
judges it the same way. The window-edge stop that sat in the first period
(B's window start at 0.77 T after E0 plus delta_0) would now fall inside it,
so it moved to the end of B's window in the second period.

7.12 CPU time of the whole-circuit and mismatch benches
-------------------------------------------------------

A profile of the whole-circuit bench over its first 16 ns at typical gave 3473
time points, 3.1 Newton iterations a point and 85% of the time in loading the
matrix, about 12 us for each of the 3100 PSP devices an iteration. Looser
Newton tolerances (abstol 1e-9 to 1e-8, vntol 1e-5 to 1e-4) saved 4 to 5%. A
10 ps step gave 2092 time points and 36% less time.

The 5 ps step had been kept for the bridges, which see a crossing at the first
time point after it: at 10 ps the arming delay moved by 6.4 ps, while the
analog figures over a whole run at slow_hot moved by 0.3 to 0.4 ps (line
entry, stop path, STOPPED path) and the supply by 0.5%. The logic's clock was
first bridged from a copy of the CLK source with 1 fs edges, which fall on time
points, delayed by the CLK pin buffer (checked against the bench's own
crossing within 2 ps) and the counter latency. The arming delay then read
832.4 ps at slow_hot, against 834.5 ps with the analog clock at 5 ps and
840.8 ps at 10 ps, but every 1 fs edge restarts the step from a small value,
and the run took 27.4 minutes against 23.4. The clock is now a ring of one
XSPICE NAND gate of half a period, held until an edge that falls on a time
point, which gives the same edges with no analog breakpoints. The capture
margins are taken from the analog STOPPED edge plus the capture tree. The
logic itself still sees STOPPED up to one step late (4.7 ps in the first
conversion at slow_hot), well inside the margins. The bench now runs at 10 ps.

The bench used to run 26 ns past the last E0, waiting for the encoder's four
CLK/4 stages and the readout. The transistors now stop 6.5 ns after the last
E0, once the last conversion has been handed to the encoder (26 ns at typical,
for the continuous-mode cycles), and `benches/logic_replay.py` replays
`luzem_control` in Icarus from the logic's recorded pins, with the clock
continued at its recorded period, for the remaining results. Over the span of
the record the replayed ENABLE and VALID edges and RESULT words must equal
those of the logic in the loop within 2 ps, or the judge fails. This removes
19.5 of 113 ns at three corners and 6 ns at typical.

A mismatch sample spent 190 s on 5.85 ns, 46 ms an iteration against 36 ms in
the larger whole-circuit netlist, because every device carries its own model
under mismatch. Its stop now comes one period earlier, after two periods of a
settled line; sample 1 at slow_hot gave the same DNL (0.05594 LSB) and bin
(51.41 ps) in 153 s. At a 10 ps step the same sample gave 0.05595 LSB and
51.47 ps in 71 s, and the bench now runs at 10 ps. Its one marginal tap, left
unresolved at the end of the 5 ps run, resolved in the 10 ps run. The line benches end once their measured edges have left
tap 71, 4.6 ns at fast_cold and 5 ns at typical instead of 6.5 ns; line_alone
at fast_cold printed the same span (1.4977 ns) and bin (21.094 ps).

In the CI run of 3e43bb4 the four whole-circuit runs took 26.8 to 37.3 minutes
each against 45.5 to 52.8 before, with eight or more runs on 8 cores, and the
whole `.ci/run` took 50.8 minutes and 216 CPU-minutes against 68.8 and 292.
No conversion was bad at any corner, the line distance came to 0.44 to
0.89 LSB (0.45 to 0.83 LSB before, with the earlier stop placement) and the
supply to 4.81 mA (4.80 mA before).

7.13 Whole-circuit bench slips on the way
-----------------------------------------

The first whole run at slow_hot with the replay ended in an ngspice error after
38 minutes, because eprvcd takes at most 93 nodes and the logic's other pins
had been added to the 92 of the code record. They now go to a second file.
Before the next long run, a 16 ns copy of the deck was run to reach the end of
the control section.

The first digital clock was a NOR gate fed back on itself and held by a
bridged input. With uic every analog node is zero when the event solver first
settles, so the hold input read low and the loop had no stable state
(convergence failure at the clock node). A NAND ring, held by a low input,
settled, but it started high, so d_cosim saw an edge at time zero and raised
ENABLE within a picosecond instead of at the first clock edge. The stop latch
was then armed while the comparator was still settling from zero, a false
stop froze the line from 2 to 8 ns, and the line entry read 665 ps instead of
340 ps. The clock is now an AND gate and an inverter, held low, which gives
the same first edge and the same ENABLE as the bridged clock (checked on a
16 ns run at slow_hot: line entry 339.87 ps, first conversion unchanged).

8. Real-number model and its bench
==================================

8.1 Edges still reach the taps after the freeze
-----------------------------------------------

The first model run took the freeze of each RUN leaf at the mid-rail crossing of
RUN and RUN_B, with the tap delays of the running line, and its codes came out
one to two LSB below the transistor sweep at typical (agreement 2.0 LSB). The
cells keep moving while RUN falls through the threshold of the segment gates
and the sampler decides, so an edge about 47 ps past a tap at the mid-rail
crossing still reaches the word. The bench now takes this aperture from the
word of its first stop, as the time after the freeze that places the most
taps (71 of 72 at typical), and the model adds it to every freeze. The sweep
then agreed within 1.0 LSB at typical.

8.2 Words read before the TAP outputs moved
-------------------------------------------

At slow_hot the first runs read each frozen word 0.6 ns after the freeze, as
at typical, and the aperture came out at 160 to 200 ps with only 38 or 39 taps
placed. The TAP outputs were still all low: at the slow corners the samplers
and tap buffers first move them about 0.5 ns after the freeze. The words are
now read 1.0 ns (slow), 0.7 ns (typical) and 0.5 ns (fast) after the freeze,
and a tap still regenerating then is taken by its sign and counted.

8.3 Time step of the sweep
--------------------------

The sweep of 16 stops at typical ran 52.5 ns of the whole line, comparator and
tree in 967 s of CPU at a 10 ps step. At 20 ps it took 622 s, but single bins
of the tap delays moved by up to 1 ps and four of the 16 transistor words by
one code, so the bench stays at 10 ps.

9. Conversion logic through the OpenROAD flow
=============================================

The first run of `flow/` (one run outside CI, two threads) took the logic
through synthesis, floorplan, placement, clock tree and global routing, but
not through detailed routing. The figures below come from the global-routing
database with placement-estimated wires, the 5% derate and one Liberty corner
at a time, so they are not sign-off figures.

9.1 Encoder stage 4 far over its four cycles
--------------------------------------------

The path from the stage 3 edge positions to the result word (WORD[14],
NEAR_START) takes about 16 ns at the slow corner against the 4 ns of its
four-cycle budget, so setup slack came to -12.16 ns (slow) and -2.77 ns
(fast). The stage computes both counter distances, both corrected counts and
the freeze time after E0 as 32-bit integers, with a multiplication by the
period, in one clock. Timing repair spent about 750 s of CPU after the clock
tree and 1100 s in global routing on that path alone. The stage must be cut
into two or three, with the arithmetic at its real widths, and the product
(COARSE - 1) T replaced by a choice between 0 and T, since NEAR_START only
looks at COARSE of 1 or 2. Not done yet.

9.2 Reset release to about 1000 registers
-----------------------------------------

The synchronised reset drives about 1000 registers through a chain of small
buffers about 4 ns long, and recovery fails by about 2.5 ns at the slow corner
even with a two-cycle multicycle path (every register reloads its reset value
until ARM has passed its synchroniser). A buffer tree on that net is needed.

9.3 Clock trees of different depth
----------------------------------

With the kit's fanout limit of 8 the flow built six or seven sg13g2_buf_8
levels for CLK (961 sinks) and four for STOPPED (128 sinks), so STOPPED
arrives 0.15 to 0.3 ns earlier than CLK at the registers. delta_0 = 15/64 rests
on the two trees having the same depth (rtl/luzem_control.rst, section 6), so
the STOPPED tree must be padded to the CLK tree's depth, or delta_0 set from
the routed trees.

9.4 Detailed routing does not converge
--------------------------------------

10898 cells at 46% utilisation left 3396, 1318 and 1278 violations after the
first three passes of the detailed router (about 16 CPU-minutes a pass), nearly
all Metal2 shorts and spacing, with Metal4 and Metal5 almost unused. The run
was stopped in the fourth pass after about 87 CPU-minutes. Lower utilisation
and other track offsets are untried. Timing-driven global placement stopped
in OpenSTA with an index out of range, so it is off.

9.5 Size of the logic
---------------------

Synthesis gave 10898 cells with 995 flip-flops (0.13 mm2 of cells), most of
them in the 72-tap encoder, the two 64-stage counters with their 128 capture
registers and the FIFO. The power report of the placed design, with every net
toggling once in ten CLK periods, gave 78.6 mA at typical. That activity is an
assumption of the report, not the logic's own, and the figure stands against
the plan's 0.7 mA only as a warning: the logic's current is open until the
flow is routed and its activity is taken from a simulation of the logic.

8.4 False stop before the first arming
--------------------------------------

The first nominal run at slow_cold stopped with no clock crossing after
1.73 ns. ENABLE rose at 0.54 ns, while the comparator was still settling from
the zero start of the run, its output crossed mid-rail at 0.59 ns and STOPPED
rose at 1.26 ns, so the line froze before the delays were read. ENABLE now
stays low for the first 2.5 ns, with the line running.

8.5 Stop latch not cleared between sweep stops
----------------------------------------------

The first nominal run at slow_hot froze once and never again: 0.3 ns of ENABLE
low did not clear the stop latch, and STOPPED and HOLD stayed high (the tree
alone needs about 0.8 ns at slow_hot, section 2.3.3). ENABLE is now held low
for 0.8 ns (slow), 0.5 ns (typical) and 0.4 ns (fast), and the fill of each
stop is counted from RUN coming back, 1.0, 0.7 and 0.5 ns after ENABLE falls.

8.6 Stop pulse too short for a slow comparator
----------------------------------------------

The line run first used 0.4 ns stop pulses against the stop deck's 0.8 ns.
With the planted comparator fault the comparator took about 1 ns at 150 mV and
never fired on the shorter pulse, so the bench stopped without a figure. Both
decks now use 0.8 ns pulses, so the comparator also sees the same idle time
before each edge. At 4 um first-stage loads the faulty comparator still did
not fire at 150 mV in two of four samples, even on 0.8 ns, and the bench
exited instead of printing a failing precision (CI run of 7cbaead); the fault
is planted at 3 um, where every sample fires and fails precision.

10. Benches that judge what their rows say
==========================================

10.1 Stops placed from another reference
----------------------------------------

The previous whole-circuit bench placed its stops from E0 at the CLK source
but added a line entry measured from the CLK pin, after the pin buffer, and a
stop path measured from the STOP pins. Its freezes therefore fell about 60 ps
before the A/B window edges they were meant for at typical, and both stops of
a pair lay on the same side of an edge. The bench now takes every delay from
the source that it places from, in the same run: the transient pauses on the
first clock edge for the pin buffer, after a probe stop before the first ARM
for the stop path (749.5 ps at typical against 741 ps from the pins), and on
the clock edge before the first E0 for the line entry (271.8 ps, clock source
to tap 0). Each stop is then placed with `alter` on the stop source once the
logic's ENABLE drive falls for that conversion's flush, and the transient
resumes.

10.2 One code for two stops at the coarse wrap
----------------------------------------------

With the stops placed correctly, a pair 20 ps either side of the window edge
at delta_0 + 3T/4, 16 ps before the coarse wrap, read one code at typical
(COARSE 3, FINE 1 for stops 1.4774 and 1.5174 ns after E0, 1.25 bins apart),
and the order rule counted one bad conversion. The stop before the edge froze
the line about 3 ps before the next rising edge reached tap 0, once the 33 ps
for which the cells keep moving after RUN is added, and the later stop read
FINE 1 where FINE 2 was due. Each lies about 0.6 LSB from the line of slope one
(0.83 LSB at most over the eight), which is quantization and the line's
aperture rather than a decoding fault. The pairs now sit 10 ps either side of
each edge, closer than one bin at every corner (21 ps at fast_cold), where the
order rule allows one code for both.

10.3 Replayed ENABLE edges one short
------------------------------------

The first run of the new schedule failed in its judge: 8 replayed against 9
recorded ENABLE edges. RESET_N was released before the logic's clock started,
so the logic's first ENABLE rise, its reset level coming out of d_cosim at the
first clock edge, came after the release and was compared, while the replay
starts with ENABLE high. RESET_N is now released after the clock has started.

10.4 Time step of the whole-circuit bench
-----------------------------------------

A run of the first 15.7 ns at typical took 2114 time points, 3.4 Newton
iterations a point and 36.6 ms an iteration, 85% of it in loading the PSP
devices, so the run's cost follows its time points. The tries below were run
on copies of the typical run folder.

========================================== ========= ==================================
Setting                                    CPU       Printed figures against 10 ps
========================================== ========= ==================================
10 ps maximum step, trtol 1 (reference)    1.00      reference
20 ps or 50 ps maximum step                1.03      line entry +0.8 ps
xtrtol 7, 10 ps                            0.92      pin buffer and stop path +0.26 ps
xtrtol 7, 20 ps                            0.62      stop path +1.6 ps, line entry +2.0 ps
xtrtol 7 and 50 ps while the line is
frozen, 50 ps and trtol 1 while it runs    0.90      line entry +0.8 ps
CLK source as a tanh of a sine             0.89      (another source edge)
tanh clock and xtrtol 7, 10 ps             slower
========================================== ========= ==================================

XSPICE devices make ngspice lower trtol from 7 to 1 for the whole circuit,
and the control variable xtrtol overrides it, but only as an integer (0.5 is
read as 0). The corners of a pulse source are breakpoints after which the
step restarts small, four times a period. The bench keeps the 10 ps maximum
step with trtol 1 and takes its clock from a tanh of a sine through 50 ohm,
which has no breakpoints and gives 13% fewer time points.

The line-alone bench moved from a 5 ps step with pulse clocks to a 10 ps step
with tanh clocks: at slow_hot the bin read 51.487 ps against 51.417 ps, in 97 s
of CPU against 165 s. The comparator bench ran at its 1 ps tstep as maximum
step; at 3 ps its walk moved by 0.06 ps and its delay by 0.16 ps at slow_hot,
in 42 s against 115 s (5 ps moved the delay by 0.5 ps).

In every whole-circuit run d_cosim prints "XSPICE time is behind vtime" 3 to
31 times, where the analog solver rejects a step that the logic has already
passed. The replay of the logic from its recorded pins matched the in-loop
ENABLE and VALID edges and RESULT words in every run, so no logic event was
lost or doubled there.

10.5 Latch bench with the tap held at DC
----------------------------------------

The slice's CLK_P and CLK_N are held at DC through 5 kohm, so that the slice's
own inverters set tap 0 and leave it to the stage after RUN.

- Three stages of gain 15 to 18 sit between the input and tap 0, and near
  their switching level they settle with time constants of several
  nanoseconds. A tap started from zero comes within a few millivolts of its DC
  level only after about 50 ns, so each run holds the input for 60 ns before
  the stop.
- With tap 0 at its own switching level every cell of the slice sat near its
  switching level, and their current on the shared segment rails moved the
  first stages in a 12 ns oscillation. The tap pair is now held about 80 mV
  below the node before it, so cell 3 stays at its rail.
- The operating point of the slice failed below the switching level even with
  rshunt 1e12, and 1e9 moved the level, so the level is searched with
  transient runs (false position, at most 10 runs). Maximum steps of 300 and
  500 ps stopped with "timestep too small" at clk_p; 100 ps never did.
- A plain bisection of the level failed, because just above the target the
  chain had not come down by 60 ns and was judged below it.
- Reading the decision 370 ps after RUN, with the outputs 0.2 mV apart, gave
  the wrong side for the +1 mV run. It is read 2.3 ns after RUN.

The slice resolves 1 mV about its own balance (-65.6 mV at slow_cold, -62.5 mV
at slow_hot) in 2142.6 ps at slow_cold and 2364.1 ps at slow_hot, against
1444 ps from the earlier stop-time bench. The waveforms show why. Around the
RUN edge the tap differential moves by 3 to 5 mV (kickback). After RUN the
header and footer edges kick the segment rails to 1.16 to 1.18 V and -0.02 to
-0.04 V, and the forward inverters, running on that charge, pull both tap
nodes up to about 0.95 V within 400 ps, so the held difference shrinks to
about 10 mV by 300 ps. The sampler's first stage falls only to 0.75 to 0.85 V
and stays there about 1.5 ns, and both outputs stall at 0.15 to 0.35 V before
they split. The tap does not float after RUN, and the sampler regenerates from
near its threshold.

The two runs end only 0.3 to 5 mV apart during that stall, so the time moves
with the step: from 1936/2184 ps (-1/+1 mV) at 50 ps to 2045/2105 ps at
10 ps at slow_cold, and at slow_hot the two signs swapped order at 20 ps.
Rounding an input to six digits (0.04 mV at the tap) moved one result by
42 ps. The bench keeps 50 ps steps for the two timed runs and 100 ps for the
search, and the figure is not settled to 0.5 ps. The fix is the regenerating
stage of the next cell, not the bench. The bench takes about 17 runs, 350 to
400 s of CPU a corner.

10.6 Arming bench
-----------------

The arming bench (stop comparator, stop tree and the logic in d_cosim, the
line replaced by a stand-in of its TAP word) met the following on the way.

- `compose offset values -1000e-12 -300e-12 ...` gave five values, the first
  -1.43 ns, because compose reads each value as an expression and `a -b` is a
  difference. Each offset is set with its own `let`.
- A second `signoff sim` of one bench at another corner is refused while the
  first runs; parallel runs take their own `--out`.
- The kit-cell replica of the logic's clock tree in this bench gives a counter
  latency of 395.9 ps at typical, 655.3 and 659.3 ps at the slow corners and
  253.9 ps at fast_cold, against the Liberty figures of 434, 668 and 291 ps
  that the whole-circuit bench uses.
- The fixed NEAR_START window of 9T/8 flags stops that reach the latch 30 to
  300 ps after it is armed and are read correctly (3 at typical, 2 at the slow
  corners, 4 at fast_cold, where the 713 ps calibration stop is flagged too).
  The bench counts them apart; stops before arming are always flagged and none
  is lost.

10.7 Line bench and the edge after RUN
--------------------------------------

The line bench now ends with one stop through the stop tree and counts the
taps whose differential changes sign between RUN at their leaf and the end of
the run: an edge crosses 5 taps after RUN at slow_cold and 9 at fast_cold. The
run is 1.2 ns longer for it.

10.8 Model bench sweep
----------------------

- The continuous 16-stop run of the extracted line with the comparator and
  stop tree took 1080 s for 60.5 ns at typical, about 120 time points a
  nanosecond whether the line was frozen or running, 0.15 s a point. Leaving
  the comparator out changed nothing (18.4 against 17.9 s a nanosecond), and
  lowering ENABLE during the read cut it to 50.5 ns and 855 s. A 20 ps step
  moved the mean bin by 0.40 ps and one tap delay by 30 ps, and 15 of 16 words
  by one tap. The sweep now restarts each freeze from a settled run.
- The restarts first took their saved node voltages with uic. 8751 of the
  9960 saved vectors were nodes inside the PSP devices, which take no initial
  condition, and edges moved by 10 to 130 ps, one tap to the other rail.
  Without uic the operating point that holds every saved node sets them, and
  crossings matched the continuous run within 0.25 ps. The first 200 ps of
  every restart are checked against the settled run within 1 ps.
- Four restarts as copies in one deck ran at about 42 s a copy-nanosecond
  against 17 s alone, because each copy's clock and stop corners cut the steps
  of all. Each restart is a deck of its own, at about 10 s of netlist
  expansion.
- At slow_hot the freeze came 105 ps after the planned time, since the stop
  buffer is slower there, so the word would have been read 895 ps after it.
  Words are read a fixed time after the measured freeze, and each restart runs
  200 ps past that.
- A restart deck saved `v(xline.p2_0)` where the copy's node is
  `v(xline_0.p2)`, so two corners failed after their whole simulation. A test
  now checks every vector that the figures read.
- Biasing the whole comparator chain at its output threshold for `.noise`
  (input offset 126 uV) gave 8.4 V of output noise and a 295 ps "jitter",
  because the DC gain applies over the whole band. The noise deck takes the
  balanced nodes up to the mirror output.
- At a 10 ps step against 5 ps the 16 transistor codes at typical were
  identical, the mean bin moved 0.11 ps and the precision 0.006 ps, but the
  INL moved 1.07 ps (0.191 against 0.224 LSB) and the fitted aperture 2.5 ps.
  The bench keeps 10 ps, which is listed as open.
- The stop deck runs at 5 ps instead of 2 ps: every comparator delay within
  0.1 ps, in 25 s against 57 s.

A nominal corner of the model bench takes 13 to 17 CPU-minutes (60.6 for
four, against 84.5 in the earlier CI run) and a mismatch sample about 4.

11. Claims the circuit did not hold
===================================

Four statements of the README and the datasheet claimed more than the
circuit holds. They were found by runs made outside the committed benches,
whose decks are not in the repository, and the figures of those runs are
quoted below without a rerun. The arming bench figures of 11.3 come from
``signoff sim`` of that bench at commit e95f08d.

11.1 Supply current without the logic
-------------------------------------

The whole-circuit bench measures the analog core's supply while luzem_control
runs in d_cosim and draws nothing, so its 4.49 mA (CI run of ca8e359) left the
logic out, and the documents called supply_current met. The logic runs on the
same supply at 1 GHz through every conversion. The shipped RTL synthesised
onto sg13g2_stdcell (typical Liberty) held 993 flip-flops, 865 of them on CLK,
with no clock gating (995 in the flow run of section 9). One sg13g2_dfrbpq_1
clocked at 1 GHz with D held drew 16.1 uA on transistors at typical, so the
flip-flops alone draw about 13.9 mA and the IP about 17 mA, a lower bound with
no clock tree or data activity. From the kit's typical Liberty alone, the
clock pins of the 867 flip-flops on CLK (2.77 fF each) draw 2.9 mA at 1.2 V.
The documents now show the row missed once the logic is counted, and the
logic's own figure stays pending until the flow reaches a routed layout.

11.2 Samplers' decision instants
--------------------------------

The mismatch bench's DNL comes from the crossing times of the running line and
the freeze time of each RUN leaf, without the samplers. A sweep through them
was run on the whole analog core (stop comparator, stop tree, start converter
and the extracted line) at slow_hot in one mismatch sample, with 20 uA into
IBIAS, CLK from a kit buffer, the stop through 50 ohm on each leg with 40 ps
edges and 300 mV of steady differential, 3 fF on each TAP and CONFIG[5:0] = 15.
It took one stop a run, 30 runs, stepped 13 ps and refined to about 4 ps about
the code edges. Each tap word was read 2 ns and 3 ns after STOPPED and decoded
by luzem_encoder.

With the sample's mean bin of 51.9 ps, codes 9 to 12 came out 1.42 to 1.50,
0.67 to 0.75, 1.42 and 0.42 to 0.50 LSB wide (each range spans the two read
times), so the DNL read at 3 ns is -0.58 +- 0.08 LSB, at the 0.6 LSB limit.
Odd codes come out wide and even codes narrow, and nominal slow_cold showed
the same. The samplers decide 50 to 90 ps after RUN at their leaf, while the
edge slows in the collapsing segment, so a small difference between the
decision of the even taps (SAMPLE_P) and of the odd taps (SAMPLE_N) becomes a
large part of a bin. Every word decoded to one edge. Read 0.7 ns after the
freeze, 6 to 11 samplers were still mid-rail, and at 3 ns one tap in the 30
runs still was. Over those four codes the quantization error alone is about
18.7 ps RMS against 15.0 ps for equal codes, so the model's 15 to 16 ps at
slow_hot does not bound the precision.

mismatch_dnl is now shown pending, the 0.06 LSB (3.1 ps) estimate of the
sampler offsets is withdrawn from the pending list and the precision budgets,
and the precision is given for the model without the samplers. The circuit is
not changed: the mismatch bench and the model both still need the samplers'
decision instants.

11.3 Logic timing behind NEAR_START and delta_0
-----------------------------------------------

The documents gave NEAR_START's cover of a stop already at the latch and
delta_0 = 15/64 as properties of the RTL, while both rest on when the logic's
clock and ENABLE reach the core, and the logic has no routed layout (its flow
builds six or seven CLK levels, section 9.3).

The shipped RTL was run around a behavioural core fitted to runs of the
extracted line at slow_hot (its tap delays and stop path, 542 ps from ENABLE
to RUN with the stop already high, 62 ps of aperture). ENABLE was launched by
a sg13g2_dfrbpq_1 on two sg13g2_buf_8 levels sized for the 865 CLK flip-flops
(60 fF, then 350 fF) and driven by a sg13g2_buf_2 into 12 fF, and reached the
stop latch 939 ps after E0 at the CLK pin. A stop high before E0, or reaching
the pins up to 0.44 ns after it, then read C2 F4 with no flag, the arming
instant given as a valid word up to 5.6 LSB from the intervals of the stops
after E0. Slow_cold behaved alike. With ENABLE at the latch 859 ps after E0
the same stops came out flagged, and at 889 ps they did not. The same
two-level tree with the counter flip-flop's clock to Q put the counters 855 ps
after the CLK pin at slow_cold, about 240 ps from delta_0 = 15/64, and stops at
some phases read one period low.

The datasheet (sections 4.3 and 9) and the conversion logic's document
(section 6) now give both as limits on the logic's implementation. The counter
latency and the STOPPED tree delay are those of the whole-circuit bench
(section 11.4 on how far they may move). ENABLE must reach the stop tree no
later than 984, 923, 929 and 1017 ps after E0 at the CLK pin at typical,
slow_hot, slow_cold and fast_cold, less the line's aperture. Each is 9T/8 less half a bin, plus
the arming bench's line entry, less its delay from ENABLE to RUN0 with the
stop already at the latch. At slow_hot 923 ps less 61 ps of aperture is
862 ps, between the 859 ps flagged and the 889 ps unflagged of the
behavioural run.

11.4 Capture margins given as the logic's tolerance
---------------------------------------------------

The datasheet (section 9) and the conversion logic's document (section 6), as
written for 11.3, let the implementation hold its counter latency less its
STOPPED tree delay within the whole-circuit bench's capture margins (222, 65,
73 and 297 ps at typical, slow_hot, slow_cold and fast_cold, CI run of
ca8e359) of the figures they give. Those are the margins of the bench's eight
conversions, not of the worst stop phase. Counters A and B change half a period
apart, and the encoder reads the one whose change lies farther from the stop,
so where its choice changes a capture lies at most T/4 (250 ps) from a change
of either counter. A margin above that shows only that none of the eight
captures sat there.

A run outside the committed benches, with decks not in the repository, put
the shipped luzem_control and luzem_encoder in Icarus around a behavioural
core fitted at each corner to transistor runs of the extracted line, with the
documents' STOPPED tree delay and ENABLE at its latest limit, and moved the
counter latency alone in 25 ps steps under 1035 stops 2.9 ps apart. Words
stayed within 1.5 LSB of their intervals from -150 to +300 ps of the table's
latency at typical, -250 to +175 ps at both slow corners and -100 to +350 ps at
fast_cold. At 175 ps early at typical a stop 1426 ps after E0 read COARSE 3
where it reads COARSE 2, and at 125 ps early at fast_cold stops 1560 and
2061 ps after E0 read one period high, both inside the margins the documents
allowed. The core has no setup or hold in its capture registers, so the true
tolerance is smaller still. These figures are quoted without a rerun.

Both documents now require the table's figures and say that how far the
implementation may depart from them is not shown; the margins are given as
those of the eight conversions. The encoder's own limit, the latency with the
capture aperture within 200 ps (T/4 - 50 ps) of delta_0, stands.
