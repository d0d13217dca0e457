===========================================
Design failures, latch and mismatch benches
===========================================

1. Benches
==========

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

2. Bench runs
=============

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

3. Failures
===========

3.1 Latch bench run time
------------------------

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

3.2 Stop placed by the tree delay from the wrong node
-----------------------------------------------------

The latch bench, before and after the change of 3.1, placed the stop with the
delay from the STOP net to RUN0
(539 ps at slow_cold), but moved the stop source, which lies a kit buffer
earlier. The RUN0 edge then came 120 ps late and the bracket missed the balance
point. The delay is now taken from the source (665 ps). A scan of the stop time
also showed that the cell keeps switching after RUN0 falls, so the bracket
reaches from 120 ps before to 60 ps after the stop that lands RUN0 on the
crossing.

3.3 ENABLE pulse too short for the stop latch
---------------------------------------------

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

3.4 Edge lost beyond one period
-------------------------------

The first measurement script followed each edge through all 40 saved taps, but
the first freeze comes before the edge reaches the far taps, so it failed with
"edge lost between taps". It now stops once the edge covers one period. A
test with rails that stop moving covers it.

3.5 HOLD falls before RUN rises
-------------------------------

With the stop tree of widened drivers, HOLD falls about 0.1 ns before RUN rises
after each clear (slow_hot, no mismatch models), and TAP follows HOLD down. The
script read the word 10 ps before RUN rose and found HOLD at 0.91 V, so it
failed. It now reads 10 ps before the earlier of RUN rising through 10% and
HOLD falling through 90%, and gives ``edges`` 1 and ``dnl_lsb`` 0.010 on that
run. Note that HOLD then takes about 0.5 ns to rise from 0.47 V to 1.0 V.

3.6 Other traps
---------------

- In an ngspice ``let``, ``<`` and ``>`` redirect output to a file, so a
  comparison must be written with ``lt`` and ``gt``. In ``if`` and ``while``
  they work.
- ``signoff sim`` on a bench whose rows have samples starts every sample at
  once, and ``--samples 1`` is refused. One sample was run from the deck that
  signoff writes, by hand, to keep to two ngspice processes.
