# LUZEM

LUZEM is a time-to-digital converter IP on IHP SG13G2. It measures the interval from a rising edge of a
1 GHz reference clock to the first rising edge of a CML stop signal after it, with bins of 50 ps or finer
over a 64 ns range. A 6-bit coarse count of clock periods is interpolated by a 72-tap pseudo-differential
delay line in which the clock runs continuously. The stop edge cuts the supply of every segment of the line
and fires a dynamic comparator at every tap, a sampler whose cross-coupled pair regenerates the frozen
clock level to the rails. The conversion control is synthesisable SystemVerilog. Every analog block uses
sg13_lv devices at 1.08 to 1.32 V over -20 to 85 C, from one supply.

## 1. Block diagram

The blocks and their main signals are shown below.

```
CLK ──> start_converter ──CLK_P/CLK_N──> tdc_line (2 lead dummies, 72 taps, 1 tail dummy) ──TAP[71:0]──┐
 │                                          ^ RUN[8:0], RUN_B[8:0], HOLD                               │
 │                                          │                                                         v
STOP_P/N ──> stop_comparator ──> stop_tree (edge latch, tapered fanout) ──STOPPED──> luzem_control (SV)
                  ^ IBIAS 20 uA                 ^ ENABLE                              │ ARM, RESET_N, CONFIG
                                                └─────────────────────────────────────┘ SCLK, SDO, FRAME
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
(`doc/failures.rst`, section 6). None met the bin and the regeneration rows together. The sampler cell
was kept because it misses the bin by the least and draws no current once decided. Its feedback devices
MFP and MFN pull to RUN rather than VSS, so that the sampler clears when RUN rises for the next flush
(`doc/failures.rst`, section 7.7). A stop already at the stop latch when ENABLE arms it freezes the line one
latch-to-RUN delay after arming, and the encoder flags every freeze less than 9T/8 after E0 with
NEAR_START, judged from the phase (`rtl/luzem_control.rst`, section 6). The line is drawn by one
KLayout script as a row of 75 identical cells at a 5.6 um pitch, 420 um by 50.5 um, with the segment gates
at the leaf points of the RUN straps (`doc/tdc_line_layout.png`).

![Drawn line](doc/tdc_line_layout.png)


## 2. Results

The table below gives each row of the specification and the project's own rows. Figures marked extracted
come from the netlist that `signoff` extracts from the drawn line (Magic, capacitance only); the others come
from the schematic netlists with the kit's `cparasitic` wire estimates. The run named "CI run" is
`.ci/run` on a fresh clone of commit 3e43bb4 with an empty HOME (50.8 minutes, 216 CPU-minutes of user time
on 8 cores); it ended in SIGNOFF OPEN for both configurations and passed the project's tests. The commits
after it change only the README, the pending list and documents. The real-number model is not built yet,
so no figure comes from it.

| Row | Limit | Corner | Figure | Status | Netlist | Run |
|---|---|---|---|---|---|---|
| line_span | at least 1.10 ns | fast_cold | 1.497 ns | met | extracted | CI run |
| mean_bin | at most 50 ps | slow_hot | 51.38 ps (49.30 ps on the schematic) | missed | extracted | CI run; schematic from signoff sim at af511b2 |
| latch_resolve | at most 300 ps | slow_cold | 1444.2 ps on the drawn slice (477 ps on the single-cell study bench) | missed | extracted | CI run; study bench outside the project |
| mismatch_edges | exactly 1, 8 samples | slow_hot, slow_cold | 1 in all 16 samples | met | extracted | CI run |
| mismatch_dnl | at most 0.6 LSB, 8 samples | slow_hot, slow_cold | 0.045 to 0.103 LSB (latch offset not included) | met | extracted | CI run |
| comparator_walk | at most 30 ps | every corner | 6.76 (typical), 15.97 (slow_hot), 9.21 (slow_cold), 15.60 ps (fast_cold) | met | schematic | CI run |
| function_typical | 0 bad of 8 | typical | 0 | met | extracted line | CI run |
| function_corners | 0 bad of 8 | every corner | 0 at every corner | met | extracted line | CI run |
| function_linearity (project row) | at most 1.5 LSB | every corner | 0.57 (typical), 0.89 (slow_hot), 0.89 (slow_cold), 0.44 LSB (fast_cold) | met | extracted line | CI run |
| supply_current | at most 6 mA | typical | 4.81 mA over two continuous-mode cycles; 4.19 mA E0 to STOPPED, worst conversion | met | extracted line | CI run |
| review_cases_logic (project row) | 0 failures | RTL | 0 of 41 cases | met | RTL | CI run |
| logic_reset | 0 unknown outputs | RTL | 0 in 92 samples | met | RTL | CI run |
| line_drawn_bin (tdc_line) | at most 50 ps | typical, slow_hot, fast_cold | 31.97 (typical), 51.40 (slow_hot), 21.09 ps (fast_cold) | missed | extracted | CI run |
| precision, model_agreement, logic_bench, flow rows | | | not built | pending | | |

In the whole-circuit bench every arming-window stop (30 ps after and 100 ps before the stop latch is armed)
came out flagged NEAR_START at every corner. The capture margins that it prints, the distance of each capture
from the nearest change of the counter read, less setup or hold, are at least 195 ps (typical), 69 ps
(slow_hot), 73 ps (slow_cold) and 141 ps (fast_cold), with delta_0 = 15/64 and STOPPED reaching the capture
registers through a clock tree of the CLK tree's buffer levels, whose delay the bench takes from the Liberty
because the logic has not been through the flow yet (`doc/failures.rst`, section 7.11). The
earlier bench, which clocked them from STOPPED directly, gave -37 and -38 ps at the slow corners. The logic
in the bench sees STOPPED up to one 10 ps step late, which these margins cover; the printed margins come
from the analog STOPPED edge.

The drawn line is clean in the kit's DRC (0 errors) and matches its schematic in LVS (2532 devices, 95 ports),
and the planted layout fault (a RUN via left out of the cell) is caught by LVS, in the same tdc_line run.
Misses and unbuilt parts stand in `signoff/pending` with their reasons. The design failures met on the way
are in `doc/failures.rst`, and the review of the plan and of the first cut is in `doc/design_review.rst`.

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
| Comparator first-stage jitter, estimate | 0.15 ps | 0.22 ps | not run | not run | |
| Delay cell jitter a stage, estimate | 0.045 ps | 0.078 ps | not run | not run | |
| Line running current, 75 cells (extracted, line bench) | not run | 2.67 mA | not run | 3.44 mA | 4.3 mA budget |

### Crossed corners

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow
(`signoff sim` in the work tree of 61147a1 for the first two columns; the passive crossings are copies of the
slow_hot and fast_cold run folders with the capacitor corner swapped, run by hand, since `signoff` has no such
corner). The blocks hold no resistor and no MIM capacitor; only the `cparasitic` wire estimates follow the
capacitor corner, and the extracted line's capacitors do not. Nothing stopped working. The tree's leaf skew
misses its 8 ps target at fast, 85 C and 1.08 V (10.4 ps) as it does at slow_hot (pending `stop_skew`).

| Bench | ff, 85 C, 1.08 V | ss, -20 C, 1.32 V | ss MOS, 85 C, 1.08 V, bcs capacitors | ff MOS, -20 C, 1.32 V, wcs capacitors |
|---|---|---|---|---|
| start | skew 0.53 ps, delay 104.6 ps | skew 0.71 ps, delay 106.5 ps | not run | not run |
| comparator | walk 11.38 ps, delay 724 ps | walk 6.41 ps, delay 735 ps | walk 15.40 ps, delay 1036 ps | walk 15.97 ps, delay 550 ps |
| tree | skew 10.4 ps, edges 27.0 ps, arming 232 ps | skew 3.8 ps, edges 23.8 ps, arming 216 ps | skew 9.7 ps, edges 36.4 ps, arming 351 ps | skew 5.7 ps, edges 18.8 ps, arming 156 ps |
| line (extracted) | bin 31.69 ps, span 2.250 ns | bin 31.15 ps, span 2.212 ns | not run | not run |

## 3. Use

Two commands serve the project.

```
make demo     # whole circuit at the typical corner: each conversion, each row against its limit
make test     # builds everything, runs signoff on each configuration, then the project's tests
```

`make demo` runs the whole-circuit bench at the typical corner, which took 37 minutes of one core in the
CI run (cores shared with other runs), and prints each conversion (stop time, RESULT, NEAR_START, COARSE,
FINE and interval), each row of that bench against its limit with met or missed, and the run folder. `make test` builds the netlists, the logic
library and the layout, calls `signoff run` on every configuration in `signoff/`, and runs the project's
tests. `signoff` is the sign-off tool that the project needs, installed on the machine (see `signoff help`).
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason, and it is not a sign-off. CI runs `.ci/run`, which installs what it uses
and then calls `make test`.

The tools needed are ngspice 45, xschem, KLayout with its Python module, Magic and Netgen (through
`signoff`), Verilator (through `ngspice vlnggen`), Icarus Verilog, GNU make, `signoff`, and the IHP SG13G2
PDK in `$PDK_ROOT`, and OpenROAD-flow-scripts in `$FLOW_HOME` with its Yosys (with `read_slang`) and
OpenROAD. The Python packages imported are pytest, numpy and matplotlib, all installed by `.ci/run`.

## 4. CPU time

The table below gives each bench's time, one single-thread ngspice run each, taken from the start and end
of each run's log in the CI run (section 2). More runs than cores ran at once for most of it, so a run's time
overstates its CPU time: a mismatch sample took 71 s of CPU alone in the work tree against 2.0 to 2.7 minutes
in CI. Transient settings were chosen by measurement (`doc/failures.rst`, sections 7.9 and 7.12):
trapezoidal integration with the KLU solver, 2.5 ps steps where a span is printed and 10 ps in the mismatch
and whole-circuit benches. The whole-circuit bench runs its transistors until the last conversion has been
handed to the encoder and replays the logic in Icarus for the last results, and its logic clock is digital,
so that its events carry no time step.

| Bench | Corner | Minutes a run | Runs | Minutes |
|---|---|---|---|---|
| top | every corner | 37.3 (typical), 26.8 (slow_hot), 27.5 (slow_cold), 34.8 (fast_cold) | 4 | 126.4 |
| mismatch | 8 samples at slow_hot, 8 at slow_cold | 2.0 to 2.7 | 16 | 39.0 |
| latch (drawn slice) | slow_cold | 22.5 | 1 | 22.5 |
| line | slow_hot, fast_cold | 7.6, 5.8 | 2 | 13.4 |
| comparator | every corner | 2.0 to 2.2 | 4 | 8.6 |
| line_alone (tdc_line) | typical, slow_hot, fast_cold | 5.6, 7.2, 5.4 | 3 | 18.2 |
| DRC, LVS and extraction (tdc_line) | | 1.8 | 1 | 1.8 |
| fault tree_leaf_swapped (line at fast_cold on a copy) | fast_cold | 4.5 | 1 | 4.5 |
| fault run_via_missing (LVS on a copy) | | 0.7 | 1 | 0.7 |
| Whole `.ci/run` (build, both signoff runs, RTL tests, pytest) | | 50.8 wall | | 216 CPU-minutes of user time |

The whole `.ci/run` still misses the aim of 30 minutes on 8 cores and 200 CPU-minutes (pending
`cpu_budget`). `signoff` starts the benches in the order of the rows that use them, so the whole-circuit
runs start about 9 minutes in, and the typical one, 113 ns with two continuous-mode cycles, ends the run.
The earlier CI run of 61147a1 took 68.8 minutes and 292 CPU-minutes.

## 5. Error budget

The single-shot precision at slow_hot is budgeted below from the figures of the benches, added in
quadrature. The comparator and cell jitters are estimates from `.noise` (`noise` bench, `signoff sim` in the
work tree on the schematic cells): each stage is held at its switching point, its output noise from 10 MHz to
100 GHz is taken over the slope of that output in a transient, and stages are taken as independent. The
sampler's decision noise is not estimated, so the plan's 2 ps stands in its row. The mismatch term uses the
0.15 LSB target for INL after gain calibration, because the bench measures DNL (at most 0.103 LSB over the
16 samples) and not INL. The model bench that turns these terms into the precision row is not built yet.

| Term | Source | Figure |
|---|---|---|
| Quantization, 51.38 ps / sqrt(12) | extracted line, line bench at slow_hot | 14.8 ps |
| Cell jitter over one period, 0.078 ps a stage over 20 stages | noise bench at slow_hot, estimate (0.045 ps a stage at typical) | 0.35 ps |
| Sampler decision noise | not estimated; the plan's figure | 2 ps |
| Comparator jitter | noise bench at slow_hot, estimate (0.15 ps at typical) | 0.22 ps |
| Walk, 16.0 ps spread uniformly over 150 to 400 mV | comparator bench at slow_hot | 4.6 ps |
| Mismatch INL after gain calibration, 0.15 LSB | target, not measured | 7.7 ps |
| Total | | 17.5 ps against 20 ps |

At 17.5 ps a 50 ps jitter reads as 53.0 ps, within the 10% that the 23 ps system precision allows.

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
