===============================
LUZEM design review of the plan
===============================

1. Scope
========

The plan was reviewed before any circuit was drawn, by reading and by arithmetic from the kit's own data.
Nothing was simulated at that stage. A second reading of the plan later added five cases (R1 to R5 below).
Each finding is listed with its failing case, its severity, the fix that the design carries, and the bench,
test or run that covers it. Where the part that covers a finding is not built yet, the row names that part,
and the item stands in ``signoff/pending``.

2. Findings
===========

The table below holds every finding. Severity is blocking (the product cannot meet a row), serious (a row
fails in some use) or minor.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A CMOS latch that regenerates from mid-rail is below threshold at slow_cold (Vtn + abs(Vtp) is about
       1.15 to 1.2 V against 1.08 V), so 1 mV needs about 1 ns against 300 ps. An always-on pair also fights
       every transition of the running line.
     - blocking
     - The cross-coupled pair is powered only after the stop, by its own header and footer, and regenerates
       from a point where its devices have overdrive: RUN-gated pull-ups hold the balance point near 0.7 V,
       where the NMOS pair conducts at slow_cold (``doc/failures.rst``, section 1).
     - ``cell`` bench (make cell), ``latch`` bench (latch_resolve), ``line`` bench (mean_bin, line_span)
   * - 2
     - Counters at 1 GHz miss setup at the slow Liberty corner with a 5% derate: B as a falling-edge copy of A
       needs 0.58 ns in a 0.50 ns half period, and a binary A needs 1.16 ns through its carry.
     - blocking
     - B is a counter of its own on the falling edge. A and B are Gray counters with one gate level between
       flip-flops.
     - OpenROAD flow rows, not built yet (pending)
   * - 3
     - The choice between A and B ignored the latency from the clock edge at tap 0 to the counter change. A
       stop at line phase 0.30 at slow_hot trusts A before it has counted (1 ns low), and a binary count caught
       mid-change can read anything.
     - blocking
     - Gray counters from one clock point, windows offset by ``delta_0`` from CONFIG, latency spread plus
       capture aperture held within T/4 - 50 ps. The logic clock bridge of the top bench carries the
       counter latency.
     - ``top`` bench, stops within one bin of each window edge (function_typical, function_corners)
   * - 4
     - B kept its value from the previous conversion, so a stop below T/4 after a stop at 1.25 ns read 2.2 ns.
     - serious
     - A and B are held at 0 while disarmed.
     - ``top`` bench, a stop below T/4 right after a later one; logic tests
   * - 5
     - A 16-bit frame on CLK/4 takes 64 ns while a conversion takes 10 to 13 cycles, so a single shadow
       register tears or loses frames.
     - serious
     - Results enter an 8-deep FIFO; a frame is loaded only between frames; a full FIFO sets OVERRUN.
     - logic tests; logic bench around the model (full FIFO, OVERRUN and SDO cases)
   * - 6
     - The supply current left out real loads: tap buffers toggling into flip-flop pins, latch contention,
       and a whole-run average diluted by frozen time.
     - blocking
     - Tap buffers pass their tap only while HOLD is high. TAP and STOPPED carry a kit flip-flop input and a
       route load in the benches. Current is averaged from E0 to STOPPED of each conversion, worst one.
     - ``top`` bench (supply_current)
   * - 7
     - A stop clock that keeps running meets ENABLE: as first written ENABLE rose after one cycle, so the
       stop latch could be set during the flush, and a clock locked at the ENABLE phase is metastable on every
       conversion.
     - serious
     - ENABLE stays low from the clear until E0, and CONFIG moves ENABLE to the falling edge before E0.
       NEAR_START is judged by phase.
     - logic tests; logic bench with locked and off-frequency stop clocks, not built yet (pending)
   * - 8
     - The CPU time was not met: a 100 ns whole-circuit run takes 20 to 33 minutes, and the whole check 50 to
       60 minutes on 8 cores.
     - serious
     - One whole-circuit run at slow_cold was timed first (19 min 55 s for 112 ns). The top bench arms a
       conversion every 11 cycles, so its E0 times are known in advance. Long benches set
       ``minutes``.
     - CI run time (68 min on 8 cores), not yet within the 30-minute aim
   * - 9
     - The bin window rests on the delay spread between slow_hot and fast_cold. Above 2.71, a 42 ps bin
       fails line_span.
     - minor
     - The latch is off while the line runs, so the spread stays near that of plain inverters.
     - ``cell`` bench (spread), ``line`` bench at fast_cold and slow_hot
   * - R1
     - With ENABLE rising just after E0, A misses E0 while B counts the falling edge before it, so the two
       ENABLE settings give coarse counts one period apart.
     - serious
     - See section 3.
     - logic tests
   * - R2
     - With ``delta_0`` above T/4 the counter chosen by phase has not yet counted the edge that FINE reports.
     - serious
     - See section 3.
     - logic tests
   * - R3
     - A clock duty cycle away from 50% moves the phase computed from the half period, and eats the counter
       selection margin.
     - serious
     - See section 3.
     - logic tests
   * - R4
     - The latch bench can start a tap several millivolts from the latch's true balance point, because a
       common-mode shift at stop meets unequal rail loads.
     - serious
     - See section 3.
     - ``latch`` bench
   * - R5
     - Stops 1.5 periods apart repeat two clock phases, so the DNL of captured codes cannot be measured from
       them, and late RUN leaves are missed.
     - serious
     - See section 3.
     - ``mismatch`` bench

3. Status of the second reading
===============================

Each case of the second reading was run on the shortest simulation that shows
it. The cases on the logic were run on the RTL in Icarus with a behavioural
line, latch and counter latency (``tests/logic``, bench ``rtl_cases`` and the
project row ``review_cases_logic``). The cases on the benches were run on the
schematic at slow_cold and slow_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Case
     - Status
   * - R1
     - Fixed. A and B are released by their own flip-flops, A one cycle and B half a cycle before E0, in both
       ENABLE settings, and CONFIG moves only the latch's ENABLE. With the counters released by ENABLE, the
       rising setting gave 43 of 60 words with COARSE one low. Both settings now pass their stop sweeps.
   * - R2
     - Fixed. The encoder compares phases modulo the period and reads the counter whose change lies farther
       from the stop, corrected to the count of the edge that FINE reports. The plan's rule failed from
       ``delta_0`` = 33/64 upwards. Every ``delta_0`` from 0 to 63/64 in steps of 3/64 now passes.
   * - R3
     - Fixed. The CLK duty range is 45 to 55%. The period is taken from a second edge of the same kind where
       the line holds one, and an edge at tap k is read as k - 0.5 bins old. The rule on the half period failed
       four of eight runs at the duty limits with 200 ps of latency error, and all eight now pass.
   * - R4
     - Kept in the ``latch`` bench. It finds the balance point of an even and an odd tap by bisection on the
       stop time in the running line, then applies 1 mV either side, converted with the running differential
       slope, and prints the worst of the four. Every tapped cell carries a second tap buffer on the rail that
       is not read, so both rails have the same load.
   * - R5
     - Kept in the ``mismatch`` bench. Each bin is taken from tap crossing times in the running line less the
       freeze time of its RUN leaf, with RUN from the real stop tree under mismatch. The latch offset is not in
       the figure yet, which the bench states.

4. Review of the first cut and of the revised plan
==================================================

The first cut was reviewed by reading its netlists, benches and documents and by
rerunning some of its benches (S1 to S10). The revised plan was then read once
more against the kit's Liberty and the first cut's figures (P1 to P5). The table
below gives each case in the project's words, its severity, what the design now
does, and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The latching cell missed both rows at once: bin 71.5 ps at slow_hot, 1 mV resolved in 410 to 454 ps
       at slow_cold, with the rails on a plateau near 0.72 V for about 130 ps after RUN.
     - blocking
     - A study of three latch families and a second round (``doc/failures.rst``, section 6). The chosen
       sampler cell gives 49.3 ps on the schematic line, but its resolve stays near 480 ps, and the drawn
       line adds wire. Both rows stay pending with the study's records.
     - ``line`` and ``latch`` benches, ``line_alone`` on the drawn line
   * - S2
     - The resolved cell drew 110 to 319 uA through its pull-ups, 8 to 24 mA for the stopped line.
     - serious
     - The sampler cell has no pull-up. Once decided, each node is held by one device and no path stays on:
       0.70 to 2.47 uA a cell 1 ns after RUN on the study bench.
     - study bench (section 6.2); ``top`` bench, whole-cycle supply figure
   * - S3
     - The top bench used the typical counter latency and window edges at every corner, and judged only the
       order of codes, so a stop read 0.19 ns late passed.
     - serious
     - The clock bridge carries the latency of the corner's Liberty and the STOPPED bridge the delay of the
       logic's capture clock tree, one ``delta_0`` (15/64) serves every corner, stops sit 20 ps either side
       of that corner's window edges, each capture margin less setup or hold is printed, and each interval
       must lie within 1.5 LSB of a line of slope one through the others.
     - ``top`` bench at every corner; project row ``function_linearity``
   * - S4
     - The stop path took 1.10 to 1.15 ns at the slow corners, and the comparator bench had no timing margin
       left.
     - minor
     - The lighter cell load shortened the tree; RUN0 now falls 0.53 ns after STOP at slow_hot.
     - ``tree`` and ``comparator`` benches
   * - S5
     - The latch bench window assumed an older tree delay, and one mismatch sample failed its operating
       point.
     - serious
     - The latch bench runs until RUN0 has fallen and takes its bracket from that run. The line benches start
       from zero (``uic``) because the operating point of the line with its samplers fails at some corners.
     - ``latch`` and ``mismatch`` rows
   * - S6
     - CI took 60 minutes on 8 cores and about 460 CPU-minutes.
     - serious
     - The mismatch bench takes one stop a sample of about 4 ns at a 10 ps step, the latch bench a drawn
       slice of nine taps, and the line benches end once their edges have left the line. The whole-circuit
       bench runs its transistors until the last hand-off, at a 10 ps step with a digital logic clock, and
       replays the logic for the last results. CI took 50.8 minutes and 216 CPU-minutes (README, CPU
       table), still over the budget.
     - CI run time
   * - S7
     - The error budget with cell and comparator jitter from ``.noise`` was not built.
     - serious
     - The ``noise`` bench gives the comparator's first-stage jitter and the cell's forward path as
       estimates, and the model bench runs it at its own corner and puts both in the model. The sampler's
       decision noise is not estimated yet (pending).
     - ``noise`` and ``model`` benches, README budget
   * - S8
     - Every bench included the kit's cells by a path of one machine.
     - minor
     - Kit cells come in through ``[spice] include`` with ``$PDK_ROOT``.
     - every bench
   * - S9
     - A stop that reached the stop latch before it was armed was held and released at arming, or lost, and
       NEAR_START was never set.
     - serious
     - The latch is set by the STOP level while ENABLE is high, so a stop already present at arming freezes
       the line at the arming time, 0.36 ns after ENABLE at slow_hot, and the encoder flags it by phase.
       ENABLE is driven by a kit buf_8. The phase window of NEAR_START was T/4 after E0 plus delta_0, which
       the freeze of such a stop passes at the slow corners (about 1.04 T after E0), so it now reaches 9T/8
       after E0, whatever delta_0. The latch does not report the stop itself, as the plan asks; the flag is
       judged from the phase.
     - ``tree`` bench (arming_ps); ``top`` bench stops 7 and 8, 30 ps after and 100 ps before arming
   * - S10
     - STOPPED had a 274 ps edge and HOLD a 558 ps edge, and the line spanned longer than the flush.
     - serious
     - STOPPED and HOLD drivers widened: 52 ps and 102 ps at slow_hot into their loads. The schematic line
       spans 3.5 ns at slow_hot, inside the four-cycle flush.
     - ``tree`` bench
   * - P1
     - No single line whose cell is the LSB met the cell targets together.
     - blocking
     - Studied as family (a) of section 6; the interpolated line reached 69.5 ps at slow_hot and was not
       taken. The chosen sampler cell is a single line whose bin comes from sharing the cutoffs over a
       segment.
     - ``doc/failures.rst`` section 6
   * - P2
     - Two independent lines offset by half a cell fail the DNL row.
     - serious
     - Family (a) drove its second row from taps k and k + 1; it was not chosen.
     - ``doc/failures.rst`` section 6.3
   * - P3
     - The benches came to 240 to 400 CPU-minutes.
     - serious
     - As S6.
     - CI run time
   * - P4
     - With ``delta_0`` from the typical corner, a stop at A's near window edge was captured inside the setup
       time at the slow corner.
     - serious
     - STOPPED reaches the capture registers through a clock tree of the CLK tree's buffer levels, so that
       the latency spread over the corners falls from about 270 ps to about 100 ps, and ``delta_0`` = 15/64.
       The top bench prints each capture margin less setup or hold.
     - ``top`` bench at every corner
   * - P5
     - Planted faults must aim at the shortest bench and at blocks that stay schematic.
     - minor
     - Four faults: a leaf of the stop tree with RUN and RUN_B exchanged (``line_span``), a RUN via left out
       of the drawn cell (LVS), the stop comparator's first-stage loads drawn too wide (``precision``, through
       the walk in the model), and the encoder's B count without its correction (``logic_bench``).
     - ``[[fault]]`` entries of both configurations
