==============================
Design failures, whole circuit
==============================

1. CPU time of the whole-circuit bench
======================================

The first top bench loaded every TAP net with a whole sg13g2_dfrbp_1, ran at a
reltol of 1e-4 and armed a conversion every 12 cycles to 122 ns. The timed run
at slow_cold reached 78 ns after 37 minutes of CPU time (29 s per simulated ns)
and was stopped, because the whole run would have taken about an hour against
a 40-minute bench limit. On a 16 ns piece of the same run at slow_cold, the 72
load flip-flops took 453 s against 204 s with kit sg13g2_inv_1 inputs as the
loads, and reltol 1e-3 took 342 s against 453 s. The bench now loads each TAP
with a kit sg13g2_inv_1 input (heavier than the flip-flop's D pin), runs at the
default reltol, arms every 11 cycles and ends at 112 ns.

2. Per-conversion bin estimate
==============================

The first judge of the top bench scaled each code by a bin taken from that
conversion's newest rising and falling edge alone. The half period is then
whole taps, 10 or 11 at typical, so the bin moved by 10% from one conversion to
the next, and the offset of interval against stop spread over 83 ps in the
first typical run. The bin now comes from every edge in each TAP word and is
averaged over the run, and the spread fell to 63 ps on the same record.

3. Supply current window
========================

The first top bench averaged the core current from the ENABLE edge at the core,
which lags E0 at the CLK pin by the counter latency and the output cell (about
0.62 ns at typical). For a stop 0.40 ns after E0 that window was 0.56 ns long,
and the stop path's own charge gave 8.8 mA. E0 is the clock edge at the CLK
pin, so the window now starts there, and the bench fails if ENABLE does not
rise within 1 ns after the scheduled E0.

4. Stop tree against the real cell load
=======================================

The stop tree was first sized for 6 fF of gate a cell on RUN and RUN_B. The
delay cell has 18 um of gate on RUN_B and 10.4 um on RUN (28 fF and 17 fF at
1.57 fF/um, from a charge run at typical). With those loads the tree bench gave
56 ps edges and 13 ps of skew at typical. Doubling the leaf drivers and
pre-drivers gave 39 ps edges but 23 ps of skew, because the RUN_B trunk rises
through its PMOS into twice the pre-driver gate. The RUN_B trunk PMOS was
widened from 60 um to 96 um, which gave 36 ps and 3.1 ps at typical and 57.5 ps
and 5.8 ps at slow_hot, where the edge still misses the 40 ps target.
