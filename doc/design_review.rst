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
     - single-cell study bench, run outside the project and not committed (pending ``cell_bench``);
       ``latch`` bench (latch_resolve), ``line`` bench (mean_bin, line_span)
   * - 2
     - Counters at 1 GHz miss setup at the slow Liberty corner with a 5% derate: B as a falling-edge copy of A
       needs 0.58 ns in a 0.50 ns half period, and a binary A needs 1.16 ns through its carry.
     - blocking
     - B is a counter of its own on the falling edge. A and B are Gray counters with one gate level between
       flip-flops.
     - OpenROAD flow rows, pending: the flow (``flow/``, ``make flow``) does not reach a routed layout yet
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
     - logic tests; ``logic`` bench with locked and 0.1% off-frequency stop clocks (``logic_bench``)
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
     - ``tree`` bench (arming_ps); ``arming`` bench, stops from 1 ns before to 0.3 ns after arming at every
       corner (project row ``arming_cases``)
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

5. Review of the second cut and of the third plan
=================================================

The second cut was reviewed by reading its netlists, benches, model code and documents, by a DC and transient
study of the kit's lv devices and of the chosen sampler with held inputs, by the flow's synthesis, global
routing and static timing, and by trying the project from a fresh clone (C1 to C13). The plan revised after it
was read once more with small decks on the kit's lv models and with the slow Liberty (D1 to D5). The table
below gives each case in the project's words, its severity, what the design now does, and what covers it. Rows
whose work belongs to a later part of the plan say so.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The sampler's second stage regenerates near 0.5 V at slow_cold, where the threshold sum is about
       0.98 V, so its time constant is 70 to 175 ps whatever its size, and 1 mV held at its inputs takes
       988 ps with 1 fF on each output.
     - blocking
     - Not fixed yet. The cell gets a regenerating stage on small nodes of its own, an NMOS pair whose loads
       hold about 0.75 V, powered for a bounded time after RUN and restored by cross-coupled inverters. That
       is the next part of the plan; latch_resolve stays pending.
     - ``latch`` bench with the held tap (latch_resolve at slow_cold, project row at slow_hot)
   * - C2
     - The drawn cell is a column 50.5 um tall whose Metal2 runs put 5.4 fF on each tap node and 10.1 fF on
       each sampler output, so the bin moved from 49.3 ps to 51.4 ps and the slice's resolve grew.
     - serious
     - Not fixed yet: the compact cell with at most 2 fF of wire on each tap and regenerating node is drawn
       with the new stage. mean_bin and line_drawn_bin stay pending.
     - ``line``, ``line_alone``; the extraction's node capacitances (next part)
   * - C3
     - The latch bench's 1 mV was a stop-time offset of about 26 fs, below the spread of the transient
       between runs, and it timed only at slow_cold.
     - serious
     - The slice's input is held at DC through a real source impedance, bisected to the cell's own balance,
       and held 1 mV either side of it; the held difference and the offset at the RUN edge are printed, at
       slow_cold and slow_hot.
     - ``latch`` bench
   * - C4
     - With shared segment rails the edge keeps crossing taps for more than 100 ps after RUN.
     - minor
     - Recorded. The line bench prints the edge's travel after RUN in taps, so the model's aperture can be
       checked against it; the new stage must not rely on it.
     - ``line`` bench (travel_taps)
   * - C5
     - The function rows judged six of eight conversions over 1.23 periods, and the stops were placed from
       per-corner delays typed into the deck.
     - serious
     - Eight judged conversions in continuous mode, 10 ps either side of A's window edges over two periods.
       The transient pauses to measure the CLK pin buffer, the stop path (a probe stop before the first ARM)
       and the line entry, and places each stop while it runs. The arming cases moved to their own bench.
     - ``top`` bench (function_typical, function_corners, function_linearity); ``arming`` bench
   * - C6
     - CI took 57.4 minutes on 8 cores and 335 CPU-minutes, about 170 minutes on two cores.
     - serious
     - The whole-circuit bench runs only its eight conversions and ends at the last TAP word, the model bench
       freezes the line alone for its sweep, the latch bench holds its input at DC, and steps were chosen by
       measurement (``doc/failures.rst``, section 10).
     - the timed CI run and the README's CPU table
   * - C7
     - The model bench's measurement code had no tests.
     - serious
     - Tests with known answers, both orders where a worst is picked, and garbled inputs that fail.
     - ``tests/test_model_blocks.py`` and the other model tests
   * - C8
     - The precision figure left out stop-tree jitter, the comparator's later stages, sampler offset and
       decision noise, and taps unresolved at the hold time.
     - serious
     - Each term is in the model from a block run or stands in ``signoff/pending`` with its estimate.
     - ``model`` and ``noise`` benches, pending list
   * - C9
     - Benches loaded blocks with the old cell: the comparator bench's RUN_B and HOLD loads, the start bench's
       4 fF stand-in, STOPPED's flip-flop on its D pin.
     - minor
     - The comparator bench carries today's RUN, RUN_B and HOLD loads, the start bench drives the extracted
       head of the line, and STOPPED's flip-flop load sits on its clock pin.
     - ``comparator``, ``start``, ``line``, ``latch`` and ``mismatch`` benches
   * - C10
     - ``make demo`` ran 37 minutes and exited 2, and ``make test`` needed packages that only ``.ci/run``
       installed. The README claimed bins of 50 ps while its table marked the bin missed.
     - serious
     - ``make demo`` reads the run folder's own logs and prints each conversion with its fixed offset, each
       row against its limit and the run folder. ``make test`` installs ``requirements.txt``. The README
       opens with what is met and what is not.
     - ``make demo`` and ``make test`` from a fresh clone
   * - C11
     - The logic cannot close timing at 1 GHz (32-bit arithmetic in the encoder, enable multiplexers on one-
       cycle paths, a reset chain of five buffers), and detailed routing ends with 1,318 violations.
     - blocking
     - Not fixed yet: the logic is rebuilt in two clock domains with a new encoder in the next part of the
       plan. The flow rows stay pending.
     - flow rows (pending)
   * - C12
     - NEAR_START flags by a fixed window of 9T/8 after E0, so correct stops up to about 600 ps after arming
       at fast_cold are flagged.
     - minor
     - Not fixed yet (logic rebuild). The arming bench counts stops flagged after arming apart
       (flagged_after_arming) and shows them at every corner.
     - ``arming`` bench
   * - C13
     - The datasheet named no run for its flow figures and credited figures to commits never run.
     - minor
     - Every figure in the README names the committed run that made it. The datasheet is brought to one run
       with the logic rebuild.
     - reading
   * - D1
     - The regenerating stage's budget left its loads out of the loop: with 2 fF on each node the time
       constant is 25.8 ps, and a whole stage took 287 to 327 ps to split its nodes.
     - blocking
     - Carried by the next part of the plan (the input integrates on the regenerating nodes before the pair is
       powered, 1 mV within 250 ps on the single-cell bench first).
     - single-cell bench, then the ``latch`` bench
   * - D2
     - The bin target rested on 0.5 ps per fF of tap load, while a schematic chain gave about 3.0 ps per fF.
     - blocking
     - Carried by the next part of the plan (the extracted slope measured first).
     - ``line_alone`` and ``line`` at slow_hot
   * - D3
     - A latch bench that holds the tap nodes with an ideal source about the line's balance reads about
       100 ps short and hides the stage's kickback.
     - serious
     - The slice's input is held through a real source impedance and its DC level bisected to the cell's own
       balance; the tap floats after RUN as in the line.
     - ``latch`` bench
   * - D4
     - Eight judged conversions plus the arming cases take about 90 ns a corner, and the bench list could not
       fit 160 CPU-minutes.
     - serious
     - Only the eight judged conversions in the whole-circuit runs, back to back in continuous mode, and the
       arming cases in a short deck of the stop path and the logic.
     - the timed CI run and the README's CPU table
   * - D5
     - The TAP register cannot load at 1 GHz at the slow corner through a 72-wide enable.
     - serious
     - Carried by the logic rebuild (TAP loaded in the CLK/4 domain or clock-gated in groups of eight).
     - flow rows (pending)
   * - D6
     - Supply current omitted the logic, DNL and precision omitted the samplers, and NEAR_START and delta_0
       rested on unstated logic timing.
     - blocking
     - Documents corrected; logic timing limits stated.
     - datasheet, sections 4.3, 6.1, 8 and 9
   * - D7
     - Capture margins of eight conversions were given as the logic's latency tolerance; at the worst stop
       phase a capture lies at most T/4 from a counter change.
     - serious
     - Withdrawn as a tolerance; the table's figures are required.
     - datasheet, section 9
