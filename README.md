# LUZEM

LUZEM is a time-to-digital converter IP on IHP SG13G2. It measures the interval from a rising edge of a
1 GHz reference clock to the first rising edge of a CML stop signal after it, over a 64 ns range. A 6-bit
coarse count of clock periods is interpolated by a 72-tap pseudo-differential delay line in which the clock
runs continuously. The stop edge cuts the supply of every segment of the line and fires a dynamic
comparator at every tap, a sampler whose cross-coupled pair regenerates the frozen clock level to the rails.
The conversion control is synthesisable SystemVerilog. Every analog block uses sg13_lv devices at 1.08 to
1.32 V over -20 to 85 C, from one supply.

The design does not meet its specification yet. Of the 19 binding rows, 9 are met: line span, decoded edges
under mismatch, comparator walk, the two function rows, precision (on the model, without the samplers'
decision instants), model agreement, the logic bench and the reset test. Ten are not. The mean bin is 51.4
ps at slow_hot against 50 ps (on the extracted line, and so the drawn line's own row), and a tap held 1 mV
off balance takes about 2.1 ns to resolve at slow_cold against 300 ps. The supply current is missed once
the logic is counted: the 4.49 mA measured is the analog core's alone, and the clock pins of the logic's
flip-flops add at least 2.9 mA. The mismatch DNL is not shown met, because its figure leaves out the
samplers, whose even and odd taps decide a large part of a bin apart at the slow corners. The logic does
not reach a routed layout, so its five flow rows are open. The CI run takes more than its aim of 30 minutes
on 8 cores and 200 CPU-minutes (section 4). Every open item stands in `signoff/pending` with its reason.
The datasheet is `doc/datasheet.rst`; its figures still come from the earlier CI run of 7cbaead, and the
figures below are those of the present one.

## 1. Block diagram

The blocks and the IP's pins are shown below. Arrows into the box are inputs, arrows out of it outputs. CLK
reaches both the line and the logic, and RESULT and VALID are the parallel port beside the serial one.

```
             +----------------------------------------------------------------------------+
CLK      --> | -+-> start_converter --CLK_P, CLK_N--> tdc_line --TAP[71:0]---------+      |
             |  |                                     ^ RUN, RUN_B, HOLD          |      |
             |  |                                     |                           v      |
STOP_P   --> | ---> stop_comparator ----STOP----> stop_tree ----STOPPED----> luzem_control | --> SCLK
STOP_N   --> |          ^                             ^                        |   ^   ^  | --> SDO
IBIAS    --> | ---------+ 20 uA                       +--------ENABLE----------+   |   |  | --> FRAME
             |  |                                                                  |   |  | --> RESULT[15:0]
             |  +---------------------------------- CLK ---------------------------+   |  | --> VALID
ARM      --> | ------------------------------------------------------------------------+  |
RESET_N  --> | ------------------------------------------------------------------------+  |
CONFIG   --> | ------------------------------------------------------------------------+  |
             +----------------------------------------------------------------------------+
               VDD, VSS (one supply)
```

The blocks are listed in the table below.

| Block | Source | Function |
|---|---|---|
| delay_cell | xschem/delay_cell.sch | Two forward inverters on the segment rails and a double-tail sampler, fired by the stop, at the tap |
| segment_gate | xschem/segment_gate.sch | Header and footer of one RUN segment of eight or nine cells |
| tap_buffer | xschem/tap_buffer.sch | Passes one sampler output to the logic while HOLD is high |
| tdc_line | spice/tdc_line.sp (written by spice/make_tdc_line.py), layout/tdc_line.py | 75 delay cells, 9 segment gates and 144 tap buffers, drawn as a unit array |
| start_converter | xschem/start_converter.sch | Single-ended to pseudo-differential clock |
| stop_comparator | xschem/stop_comparator.sch | CML stop comparator, tail mirrored 1:10 from IBIAS |
| stop_tree | xschem/stop_tree.sch | Stop latch set by the STOP level while ENABLE is high, and tapered RUN/RUN_B fanout |
| luzem_core | spice/luzem_core.sp | The analog core, made of the blocks above |
| luzem_control | rtl/luzem_control.sv | Arming, counters, capture, encoder, FIFO, serial readout |

The delay cell was chosen from a study of three latch families and a second round of the chosen one
(`doc/failures.rst`, section 6). None met the bin and the regeneration rows together, and the next cell
gives the sampler a regenerating stage on small nodes of its own (`doc/design_review.rst`, C1 and C2). A
stop already at the stop latch when ENABLE arms it freezes the line one latch-to-RUN delay after arming,
and the encoder flags every freeze less than 9T/8 after E0 with NEAR_START, judged from the phase
(`rtl/luzem_control.rst`, section 6). That covers such a stop only while ENABLE reaches the latch within a
limit after E0 that the logic's implementation must meet (datasheet, section 4.3). The line is drawn by one
KLayout script as a row of 75 identical cells at a 5.6 um pitch, 420 um by 50.5 um, with the segment gates
at the leaf points of the RUN straps (`doc/tdc_line_layout.png`).

![Drawn line](doc/tdc_line_layout.png)

## 2. Results

The table below gives each row of the specification and the project's own rows. "CI run" is `.ci/run` on a
fresh clone of commit ca8e359 with an empty HOME, on 8 cores: 49.0 minutes and 280.6 CPU-minutes of user
time. It ended in SIGNOFF OPEN for both configurations, caught all four planted faults, and passed the RTL
tests and the unit tests. The commits after it change the unit tests of measurement code, documents and one
comment of the encoder only. Figures marked extracted come from the netlist that `signoff` extracts from
the drawn line (Magic, capacitance only, with the other blocks on their schematics), schematic ones from
the schematic netlists with the kit's `cparasitic` wire estimates, and model ones from the model fed by
block runs on the extracted line.

| Row | Limit | Corner | Figure | Status | Netlist |
|---|---|---|---|---|---|
| line_span | at least 1.10 ns | fast_cold | 1.497 ns | met | extracted |
| mean_bin | at most 50 ps | slow_hot | 51.38 ps | missed | extracted |
| latch_resolve | at most 300 ps | slow_cold | 2142.6 ps, tap held 1 mV about its own balance (-65.6 mV) | missed | extracted slice |
| latch_resolve_hot (project row) | at most 300 ps | slow_hot | 2364.1 ps (balance -62.5 mV) | missed | extracted slice |
| mismatch_edges | exactly 1, 8 samples | slow_hot, slow_cold | 1 in all 16 samples | met | extracted |
| mismatch_dnl | at most 0.6 LSB, 8 samples | slow_hot, slow_cold | 0.045 to 0.103 LSB, the running line alone (samplers not included) | pending | extracted |
| comparator_walk | at most 30 ps | every corner | 6.74 (typical), 15.91 (slow_hot), 9.17 (slow_cold), 15.55 ps (fast_cold) | met | schematic |
| function_typical | 0 bad of 8 | typical | 0 | met | extracted line |
| function_corners | 0 bad of 8 | every corner | 0 at every corner | met | extracted line |
| function_linearity (project row) | at most 1.5 LSB | every corner | 0.47 (typical), 0.43 (slow_hot), 0.43 (slow_cold), 0.56 LSB (fast_cold) | met | extracted line |
| supply_current | at most 6 mA | typical | analog core alone: 4.49 mA over seven continuous-mode cycles, 3.80 mA E0 to STOPPED, worst conversion; the logic adds at least 2.9 mA | missed once the logic is counted | extracted line |
| arming_cases (project row) | 0 bad | every corner | 0 at every corner | met | schematic, line as its loads |
| precision | at most 20 ps, 4 samples | slow_hot | 15.08, 16.25, 16.35, 15.24 ps (samples 1 to 4), samplers' decision instants not included | met | model |
| precision_typical (stretch) | at most 15 ps | typical | 9.63 ps | met | model |
| model_agreement | at most 1 LSB | every corner | 1 LSB at every corner, 16 stops each | met | model against extracted line |
| logic_bench | 0 failures | RTL | 0 in 34 cases | met | model and RTL |
| logic_reset | 0 unknown outputs | RTL | 0 | met | RTL |
| review_cases_logic (project row) | 0 failures | RTL | 0 of 41 cases | met | RTL |
| line_drawn_bin (tdc_line) | at most 50 ps | typical, slow_hot, fast_cold | 32.12, 51.49, 21.35 ps | missed at slow_hot | extracted |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_route | | | no routed layout | pending | |

`signoff` prints supply_current and mismatch_dnl as met, but neither figure holds for the IP, for the
reasons given at the top of this README: the current is the analog core's without the logic, and the DNL
the running line's without the samplers (datasheet, sections 8 and 6.1; `doc/failures.rst`, sections 11.1
and 11.2). The precision figures leave the samplers out too.

The whole-circuit bench runs eight conversions in continuous mode and judges all eight. Their freezes sit
10 ps either side of both edges of A's window over two periods, from 1.23 to 3.27 periods after the rising
edge at tap 0 that follows E0, and the third comes right after the longest one. The transient pauses to
measure its own delays (the CLK pin buffer on the first edge, the stop path from a probe stop before the
first ARM, the line entry on the edge before the first E0) and places each stop while it runs, so the deck
holds no figure of a corner's stop path or line (`doc/failures.rst`, section 10.1). The logic's counter
latency and capture tree still come from the kit's Liberty of the library nearest the corner's supply, and
the datasheet (section 9) gives them as limits that the logic's implementation must meet. The capture
margins, each capture's distance from the nearest change of the counter read less setup or hold, are at
least 222 ps (typical), 65 ps (slow_hot), 73 ps (slow_cold) and 297 ps (fast_cold) over these eight
conversions; they are not the margins of the worst stop phase, nor a tolerance on the logic's latency. The
bench prints each conversion's interval with the fixed offset of the stop path and line entry (0.506 ns at
typical) stated and removed.

The arming bench places stops from 1 ns before to 0.3 ns after the arming of the stop latch, measured in
the same run (ENABLE at the core 516, 823, 833 and 341 ps after E0 at typical, slow_hot, slow_cold and
fast_cold). Every stop before arming comes out flagged NEAR_START, every ARM gives one result, and none is
lost. The flag covers a stop before arming only while ENABLE reaches the latch early enough after E0, and a
later ENABLE, as from a deeper clock tree or a weaker output cell, reads that stop as a valid word (limits
in the datasheet, section 4.3). Stops 30 to 300 ps after arming that the line reads correctly are also
flagged, 3, 2, 2 and 4 of them at those corners, because NEAR_START is judged by a fixed window after E0;
the bench prints that count as flagged_after_arming and the logic rebuild is to bring it to zero.

The latch bench holds the drawn slice's input at DC through 5 kohm, so that the slice's own inverters set
tap 0 before RUN, bisects that level to the cell's own decision point, and times 1 mV either side of it
from RUN at the cell (`doc/failures.rst`, section 10.5). The slice resolves in about 2.1 ns at slow_cold and
2.4 ns at slow_hot: after RUN the charge on the segment rails pulls both tap nodes up, and the sampler's
first stage stalls near 0.8 V for about 1.5 ns. The figure is not settled to 0.5 ps against the step (it
moves by up to 70 ps), which stands in `signoff/pending`. The line bench prints how far an edge travels
after RUN: 5 taps at slow_hot and 9 at fast_cold in the CI run (5 at slow_cold by `signoff sim` on commit
8fd69f5).

The drawn line is clean in the kit's DRC and matches its schematic in LVS, and the planted layout fault (a
RUN via left out of the cell) is caught by LVS. The other three planted faults are caught by their rows: a
stop tree leaf with RUN and RUN_B exchanged leaves the line's span unmeasured at fast_cold, the encoder's B
count without its correction fails the logic bench, and the stop comparator's first-stage loads drawn 3 um
wide grow the walk to 94, 238, 114 and 69 ps and the precision to 29.9, 66.9, 34.9 and 24.9 ps in samples 1
to 4 at slow_hot.

The logic's OpenROAD flow (`flow/`, `make flow`) runs through synthesis, placement, the clock trees and
global routing, but detailed routing does not converge and the encoder's last stage misses its four-cycle
setup by about 12 ns at the slow corner, so the flow rows stay pending and the flow is not in CI
(`doc/failures.rst`, section 9). The design failures met on the way are in `doc/failures.rst`, and the
reviews of the plan and of each cut, with what covers each finding, are in `doc/design_review.rst`.

The stop tree and noise figures below come from `signoff sim` of the `tree` and `noise` benches on the
schematic, at the final tree sizing (commit 994eb01 and later; noise in the work tree of 61147a1).

| Figure | typical | slow_hot | slow_cold | fast_cold | Target |
|---|---|---|---|---|---|
| RUN and RUN_B edges, 10 to 90% | 25.1 ps | 39.0 ps | 36.2 ps | 17.6 ps | at most 40 ps at slow_hot |
| Skew over the nine leaves | 6.0 ps | 10.7 ps | 11.8 ps | 5.3 ps | at most 8 ps |
| STOP to RUN0 | 343 ps | 535 ps | 533 ps | 237 ps | |
| ENABLE to STOPPED with STOP already high (arming) | 226 ps | 356 ps | 354 ps | 154 ps | |
| STOPPED edge into its load | 34 ps | 52 ps | 48 ps | 24 ps | at most 60 ps at slow_hot |
| HOLD edge into 144 tap buffers | 65 ps | 102 ps | 94 ps | 44 ps | at most 100 ps at slow_hot |

### Crossed corners

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow
(`signoff sim` in the work tree of 61147a1 for the first two columns; the passive crossings are copies of the
slow_hot and fast_cold run folders with the capacitor corner swapped, run by hand). Nothing stopped working.
The tree's leaf skew misses its 8 ps target at fast, 85 C and 1.08 V (10.4 ps) as it does at slow_hot
(pending `stop_skew`). These runs predate the present comparator and start benches' loads and were not
repeated.

| Bench | ff, 85 C, 1.08 V | ss, -20 C, 1.32 V | ss MOS, 85 C, 1.08 V, bcs capacitors | ff MOS, -20 C, 1.32 V, wcs capacitors |
|---|---|---|---|---|
| start | skew 0.53 ps, delay 104.6 ps | skew 0.71 ps, delay 106.5 ps | not run | not run |
| comparator | walk 11.38 ps, delay 724 ps | walk 6.41 ps, delay 735 ps | walk 15.40 ps, delay 1036 ps | walk 15.97 ps, delay 550 ps |
| tree | skew 10.4 ps, edges 27.0 ps, arming 232 ps | skew 3.8 ps, edges 23.8 ps, arming 216 ps | skew 9.7 ps, edges 36.4 ps, arming 351 ps | skew 5.7 ps, edges 18.8 ps, arming 156 ps |
| line (extracted) | bin 31.69 ps, span 2.250 ns | bin 31.15 ps, span 2.212 ns | not run | not run |

## 3. Use

Two commands serve the project, from a clone of the repository.

```
make demo     # whole circuit at typical: each conversion, each row against its limit, the run folder
make test     # installs the Python packages, builds everything, runs signoff on each configuration, then the tests
```

`make demo` runs the whole-circuit bench at the typical corner, about 25 minutes of one core (26.2 minutes
in the CI run with every core busy, and 23.2 minutes with the build from a fresh clone of 120f684 on an
otherwise idle machine), and prints each of its eight conversions (stop time after E0,
RESULT with NEAR_START, COARSE and FINE, and the interval with the bench's fixed offset stated and removed),
each row of that bench against its limit with met or missed, and the run folder. `make test` installs the
packages of `requirements.txt`, builds the netlists, the logic library and the layout, calls `signoff run`
on every configuration in `signoff/`, and runs the RTL tests and the unit tests. `make logic-bench` runs the
logic bench alone (a few seconds), and `make flow` runs the logic's OpenROAD flow, which is not in CI because
it does not reach a routed layout yet.

`signoff` is the sign-off tool that the project needs, installed on the machine (see `signoff help`). Only
a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason, and it is not a sign-off. CI runs `.ci/run`, which installs what it uses
and then calls `make test`.

The tools needed are python3 3.11 or later (with the packages of `requirements.txt`: numpy, matplotlib,
pytest), GNU make, g++, rsync, ngspice 45, xschem, KLayout with its Python module (`$PYTHON_EXE`), Magic and
Netgen (through `signoff`), Verilator (through `ngspice vlnggen`), Icarus Verilog, `signoff`, and the IHP
SG13G2 PDK in `$PDK_ROOT`. The flow (`make flow`) calls OpenROAD-flow-scripts in `$FLOW_HOME` with its make,
Yosys (with `read_slang`), OpenROAD, OpenSTA (`sta`) and KLayout.

## 4. CPU time

The table below gives each bench's time in the CI run of section 2, from the first to the last file of
each single-thread run. Eight or more runs shared the 8 cores for most of the run, so these figures are
close to CPU time, and slightly above it where more runs than cores ran. The model bench's runs include its
block runs and the model.

| Bench | Corner | Minutes a run | Runs | Minutes |
|---|---|---|---|---|
| top | every corner | 26.2 (typical), 24.5 (slow_hot), 24.4 (slow_cold), 30.9 (fast_cold) | 4 | 106.1 |
| model, nominal (block runs, 16 restarted freezes, model) | every corner | 14.4 (typical), 16.8 (slow_hot), 16.6 (slow_cold), 12.8 (fast_cold) | 4 | 60.6 |
| model, mismatch samples (block runs, model) | slow_hot | 4.9 to 5.1 | 4 | 20.1 |
| mismatch | 8 samples at slow_hot, 8 at slow_cold | 1.9 to 2.2 | 16 | 33.6 |
| latch (drawn slice, held input) | slow_cold, slow_hot | 9.6, 6.9 | 2 | 16.5 |
| line | slow_hot, fast_cold | 8.1, 6.0 | 2 | 14.1 |
| line_alone (tdc_line) | typical, slow_hot, fast_cold | 2.4, 4.6, 4.1 | 3 | 11.1 |
| arming | every corner | 1.3 to 1.4 | 4 | 5.4 |
| comparator | every corner | 0.8 to 0.9 | 4 | 3.4 |
| logic bench, RTL cases, reset | RTL | 0.3, 0.2, under 0.1 | 3 | 0.5 |
| DRC and LVS (tdc_line, one core) | | 7.5, 0.6 | 2 | 8.1 |
| fault comparator_load_wide (model bench at four samples) | slow_hot | 4.1 to 4.5 | 4 | 17.3 |
| faults tree_leaf_swapped, encoder_b_uncorrected, run_via_missing | | 4.7, 0.3, 0.7 | 3 | 5.7 |
| Whole `.ci/run` (installs, build, both signoff runs, RTL tests, unit tests) | | 49.0 wall | | 280.6 CPU-minutes of user time |

The whole `.ci/run` misses its aim of 30 minutes on 8 cores and 200 CPU-minutes (pending `cpu_budget`),
against 57.4 minutes and 335 CPU-minutes in the CI run of a8ffbfc. On two cores it would take about 140
minutes, past the 120-minute limit of a landing. The whole-circuit bench sets the length of the run: each
corner simulates about 84 ns of the extracted line at about 17 to 22 s of CPU a nanosecond (10 ps steps,
about 130 time points a nanosecond and 3.4 Newton iterations a point, 85% of it in the PSP devices), and `signoff`
starts its runs in the order of the locked rows, so they begin about 7 minutes in. The steps and
tolerances tried, and why each was kept or rejected, are in `doc/failures.rst`, sections 10.4 and 10.8.
Transient settings by bench: the whole-circuit bench 10 ps with trapezoidal integration and KLU and a tanh
clock source, the line bench 2.5 ps, line_alone 10 ps, mismatch 10 ps, the comparator bench 3 ps, the
model bench's line runs 10 ps and its stop deck 5 ps, the latch bench 100 ps for its search and 50 ps for
its two timed runs.

## 5. Real-number model and error budget

The model (`model/`) holds the analog core in its equations and runs the unchanged `luzem_control`, so its
codes come from the same decoder as the transistors'. Each CLK pin edge reaches tap k after its own rising
or falling delay, with a cell jitter that grows with the square root of the stages passed. The stop reaches
the stop latch after a comparator delay interpolated over the amplitude (the walk) with the comparator
jitter. The latch sets once armed, the line freezes one latch-to-RUN delay later, and each tap holds the
level of the newest edge that reached it by the freeze plus an aperture, the time for which the cells keep
moving while RUN falls (`doc/failures.rst`, section 8.1). The logic's clock and STOPPED come through the
counter latency and the STOPPED tree delay of the kit's Liberty, as in the whole-circuit bench.

The model bench (`model/run_bench.py`, bench `model`) simulates its blocks at the corner and mismatch sample
that `signoff` gives it: the comparator and stop tree at five stop amplitudes, the `noise` deck for the
jitter estimates, and the extracted line with the start converter and stop tree for the 72 rising and 72
falling tap delays. In the nominal run of each corner one settled run of the line saves every node at 16
times a sixteenth of a period apart, and each of the 16 freezes is a short transient restarted from one of
those states and stopped through the stop tree. The words are decoded by `luzem_control` outside the
transient, and the model converts the same 16 stops, placed across two periods after E0. The bench prints
the precision over 10000 random stops with amplitudes from 150 to 400 mV and the jitters, after a
calibration of t_bin by code density and of the offset by one known delay, as firmware would, and the
code-density DNL and INL of FINE from the same record. The jitter figures are `.noise` estimates and say so
in the model's parameter file.

The precision at slow_hot is budgeted below from the bench figures of the CI run, added in quadrature,
against the model's figure. The jitters are the noise bench's estimates on the schematic cells, each stage
held at its switching point, its output noise from 10 MHz to 100 GHz over its slope in a transient, stages
taken as independent. The comparator now counts its second stage and mirror output as well. The terms that
no bench estimates yet stand in `signoff/pending`.

| Term | Source | Figure |
|---|---|---|
| Quantization, 51.38 ps / sqrt(12) | extracted line, line bench at slow_hot | 14.8 ps |
| Cell jitter over one period, 0.078 ps a stage over 20 stages | noise bench at slow_hot, estimate | 0.35 ps |
| Comparator jitter to its mirror output | noise bench at slow_hot, estimate | 2.11 ps |
| Comparator output inverters, stop tree | not estimated (pending `cell_jitter_estimate`); three and six stages at the cell's figure | 0.14 and 0.19 ps |
| Sampler decision noise | not estimated; the plan's figure | 2 ps |
| Walk, 16.0 ps spread uniformly over 150 to 400 mV | model bench's stop deck at slow_hot | 4.6 ps |
| Line INL after gain calibration, 0.15 LSB | target, not measured | 7.7 ps |
| Samplers' decision instants, even against odd taps, and sampler offsets | not estimated, not small at the slow corners (pending `sampler_offset_model`) | not included |
| Total without the samplers | | 17.6 ps against 20 ps |
| Model at slow_hot | model bench, CI run | 15.88 ps nominal, 15.08 to 16.35 ps in four mismatch samples |

Neither the budget nor the model holds the samplers' decision instants. At the slow corners the even and odd
taps decide a large part of a bin apart, which widens odd codes and narrows even ones, so the quantization
term itself grows beyond 51.38 ps / sqrt(12) (`doc/failures.rst`, section 11.2). The precision is therefore
shown only for the model without the samplers, and neither figure bounds the IP's precision.

The model comes out below the budget because it follows quantization, walk and the comparator jitter with
little else: it takes no sampler decision noise, and the line's own INL after calibration is 0.09 to 0.21
LSB in its code density, against the 0.15 LSB target that the budget carries. At 17.6 ps a 50 ps jitter
would read as 53.0 ps, within the 10% that the 23 ps system precision allows. The model's code density gives
DNL of 0.12, 0.09, 0.13 and 0.14 LSB and INL of 0.19, 0.09, 0.09 and 0.34 LSB at typical, slow_hot,
slow_cold and fast_cold, from 10000 stops each (about 0.05 LSB of resolution).

## 6. Repository

The folders follow the blocks, as listed below.

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells, schematics and symbols |
| spice/ | tdc_line (and the script that writes it) and luzem_core above the leaf cells |
| layout/ | KLayout script of the line, its slice and leaf cells, and their make rules |
| rtl/ | luzem_control and the d_cosim top |
| model/ | Real-number model of the analog core, its runner, and the model bench that feeds it from block runs |
| flow/ | OpenROAD flow of luzem_control: settings, constraints, flow script and its bench |
| benches/ | ngspice decks and their measurement scripts |
| signoff/ | Configurations, copies of the locked limits, pending list |
| doc/ | Datasheet and its plot script, design review, design failures, plots |
| tests/ | Unit tests of measurement code, logic tests and the logic bench, planted faults, cases and fixtures |
