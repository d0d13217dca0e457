==========================================
Design failures, stop comparator and tree
==========================================

1. Mirror load on the input pair
================================

The first comparator was the usual two-stage form, an NMOS pair with a PMOS
current-mirror load (16/0.3 um diode) followed by a PMOS common-source stage.
At the 150 mV input common mode (VDD - 37.5 mV) the diode held the pair drains
about 0.6 V below VDD, so the pair sat in triode at every corner (Vds 0.10 V
against Vdsat 0.19 V at typical, in an operating-point run of the comparator
alone). The output stage never switched in the transient. The pair now has
PMOS triode loads with their gates at VSS. The balanced drop is 0.20 V at
typical and 0.29 V at slow_cold, and the pair keeps Vds 0.40 V against Vdsat
0.13 V at slow_cold.

2. Slow second stage behind the triode loads
============================================

A mirror-loaded second stage of 40 uA behind the triode loads had to swing its
output node from VDD down to the PMOS threshold before the output stage moved.
The comparator alone gave delays of 330 to 375 ps and a walk of 45 ps at
typical.
The second stage now has diode loads with small swings, and a PMOS mirror pair
with an NMOS mirror drives F with push-pull current. The decision is then taken
at the balance of two mirrored currents, which tracks the differential zero
crossing.

3. Diode loads with triode shunts on the input pair
===================================================

Diode loads shunted by triode PMOS on the input pair either left the pair in
triode at slow_cold (Vds 0.04 to 0.16 V against Vdsat 0.16 to 0.21 V, for
shunts of 0.3 to 0.7 um), or with a 1 um shunt left 34 nA in the diode at
typical, so F stayed at VDD. This form was dropped for item 2.

4. Delay that depends on the idle time
======================================

With the diode loads of the second stage fully steered, the idle diode and the
NMOS mirror node H drifted towards the rails for nanoseconds. The first stop
after the operating point came 80 ps later than the same amplitude 0.7 ns after
a falling edge (404 against 323 ps at slow_cold), and the full-steered input
node fell to 0.32 V. A 5 uA keep-alive current on each diode and a PMOS diode
clamp on each input drain were added. The first and the later 400 mV stops now
agree within 2.5 ps at every corner.

5. Input load width against the corners
=======================================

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

6. RUN edge rate
================

The first tree drove each leaf with one 6/3 um inverter from the trunk. In this
kit an inverter with a fanout of four takes about 57 ps at typical, and the
tree bench gave RUN edges of 150 ps (10 to 90%) at typical. Each leaf now has
a pre-driver (24/15 um) and a 40/25 um driver, with a 60/42 um trunk. The worst
edge is 39.6 ps at slow_hot against 40 ps, so there is little margin. The
leaf load is still the 6 fF a cell estimate.

7. Slow clear
=============

With a 0.5 um clear PMOS on QB, QB rose 600 ps after ENABLE fell at slow_hot,
because QB carries the whole split load. The tree bench then found the latch
still set 1.06 ns after ENABLE fell (three latch errors). The clear PMOS is
now 2 um.

8. RUN against RUN_B skew
=========================

After the cross-coupled pair aligns the first stages, the RUN chain has two
falling (NMOS) transitions and the RUN_B chain two rising (PMOS) ones. With a
P/N ratio of 2 everywhere, RUN arrived 13 ps after RUN_B at slow_hot. Widening
the trunk and leaf NMOS overshot to RUN 7 ps early. The trunk NMOS alone is now
42 um, and the skew over all 18 leaf nodes is 1.2 to 3.9 ps over the corners.
Note that widening the first stages to 20/12 um put 39 ps between X and Y,
which the cross-coupled pair could not absorb (skew 40 ps), so the split and
first stages keep their sizes.

9. Bench traps
==============

Three traps of the ngspice control language were met in the tree bench:

- `>` and `<` inside `let` are taken as output redirection, so the latch checks
  use `gt` and `lt`.
- `e` is the constant 2.718, so a vector named `e` reads as that constant.
- A measure in a loop keeps the vector of the previous pass when it fails, so
  each pass removes its measures with `unlet`.

The comparator bench first ended 0.8 ns after its last stop. At slow_hot the
stop to RUN delay is about 1 ns, so that stop was missed and signoff voided the
run. The transient now runs to 23.5 ns.
