# LUZEM

LUZEM is a time-to-digital converter IP on IHP SG13G2. It measures the interval from a rising edge of a
1 GHz reference clock to the first rising edge of a CML stop signal after it, with bins of 50 ps or finer
over a 64 ns range. A 6-bit coarse count of clock periods is interpolated by a 72-tap pseudo-differential
delay line in which the clock runs continuously. The stop edge cuts the supply of every segment of the line
and fires a dynamic comparator at every tap, a sampler whose cross-coupled pair regenerates the frozen
clock level to the rails. The conversion control is synthesisable SystemVerilog. Every analog block uses
sg13_lv devices at 1.08 to 1.32 V over -20 to 85 C, from one supply. The datasheet is
`doc/datasheet.rst`; its plots are made by `doc/plots.py` from the model bench's run folders.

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
from the schematic netlists with the kit's `cparasitic` wire estimates; the model's figures come from the
model fed by block runs on the extracted line with the other blocks on their schematics. The run named "CI
run" is `.ci/run` on a fresh clone of commit a8ffbfc with an empty HOME (57.4 minutes, 335 CPU-minutes of
user time on 8 cores); it ended in SIGNOFF OPEN for both configurations, with all four planted faults
caught, and passed the project's tests. The commits after it change only the README and documents. An
earlier run of 7cbaead gave the same figure for every row (the benches are deterministic) but failed on the
planted comparator fault: at 4 um loads the comparator no longer fired at 150 mV in two of the four mismatch
samples, so the model bench stopped there instead of printing a failing precision, and the fault now plants
3 um loads. The datasheet cites that run, whose figures are the same.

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
| line_drawn_bin (tdc_line) | at most 50 ps | typical, slow_hot, fast_cold | 32.00 (typical), 51.42 (slow_hot), 21.14 ps (fast_cold) | missed | extracted | CI run |
| precision | at most 20 ps, 4 samples | slow_hot | 15.33, 16.17, 16.29, 14.95 ps (samples 1 to 4) | met | model on the extracted line | CI run |
| precision_typical (stretch) | at most 15 ps | typical | 9.46 ps | met | model on the extracted line | CI run |
| model_agreement | at most 1 LSB | every corner | 1 LSB at every corner, 16 stops each | met | model against the extracted line | CI run |
| logic_bench | 0 failures | RTL and model | 0 in 34 cases | met | model and RTL | CI run |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_route | | | no routed layout | pending | | |

In the whole-circuit bench every arming-window stop (30 ps after and 100 ps before the stop latch is armed)
came out flagged NEAR_START at every corner. The capture margins that it prints, the distance of each capture
from the nearest change of the counter read, less setup or hold, are at least 195 ps (typical), 69 ps
(slow_hot), 73 ps (slow_cold) and 141 ps (fast_cold), with delta_0 = 15/64 and STOPPED reaching the capture
registers through a clock tree of the CLK tree's buffer levels, whose delay the bench takes from the Liberty
because the logic has not been through the flow yet (`doc/failures.rst`, section 7.11). The
earlier bench, which clocked them from STOPPED directly, gave -37 and -38 ps at the slow corners. The logic
in the bench sees STOPPED up to one 10 ps step late, which these margins cover; the printed margins come
from the analog STOPPED edge.

The model agrees with the transistors within 1 LSB at every corner: in each nominal run of the model bench
the extracted line froze on 16 stops, on 16 phases a sixteenth of a period apart placed across two periods
after E0, and the model and the transistor words, both decoded by `luzem_control`, differed by at most one
code (two to four of the 16 stops by one code, the others not at all). The model's own code density gives
DNL of 0.16, 0.10, 0.13 and 0.16 LSB and INL of 0.15, 0.12, 0.09 and 0.34 LSB at typical, slow_hot,
slow_cold and fast_cold, from 10000 stops each (the count limits the resolution to about 0.05 LSB), with the
latch offsets left out as in the mismatch bench.

The drawn line is clean in the kit's DRC (0 errors) and matches its schematic in LVS (2532 devices, 95 ports),
and the planted layout fault (a RUN via left out of the cell) is caught by LVS, in the same tdc_line run.
Four faults are planted in all: besides that one, a stop tree leaf with RUN and RUN_B exchanged fails
line_span, the encoder's B count without its correction fails logic_bench (1413 failures over the 34
cases, run by hand), and the stop comparator's first-stage loads drawn 3 um wide instead of 1.2 um grow the
walk to 69 to 238 ps in the four samples at slow_hot and fail precision (30.1, 67.2, 34.8 and 24.6 ps in
samples 1 to 4). The second-stage tail and load slips of the plan were tried first
and grew the walk only to 13 to 28 ps at slow_hot, which the precision row does not catch.

The logic's OpenROAD flow (`flow/`, `make flow`) runs through synthesis, placement, the clock trees and
global routing, but detailed routing does not converge and the encoder's last stage misses its four-cycle
setup by about 12 ns at the slow corner, so the flow rows stay pending and the flow is not in CI
(`doc/failures.rst`, section 9). Misses and unbuilt parts stand in `signoff/pending` with their reasons. The design failures met on the way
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
tests. `make logic-bench` runs the logic bench alone (a few seconds), and `make flow` runs the logic's OpenROAD
flow, which is not in CI because it does not reach a routed layout yet (section 2). `signoff` is the
sign-off tool that the project needs, installed on the machine (see `signoff help`).
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason, and it is not a sign-off. CI runs `.ci/run`, which installs what it uses
and then calls `make test`.

The tools needed are ngspice 45, xschem, KLayout with its Python module, Magic and Netgen (through
`signoff`), Verilator (through `ngspice vlnggen`), Icarus Verilog, GNU make, `signoff`, and the IHP SG13G2
PDK in `$PDK_ROOT`, and OpenROAD-flow-scripts in `$FLOW_HOME` with its Yosys (with `read_slang`) and
OpenROAD. The Python packages imported are pytest, numpy and matplotlib, all installed by `.ci/run`.

## 4. CPU time

The table below gives each bench's time, one single-thread ngspice run each (the model bench: its block
runs and the model, one after the other), taken from the start and end of each run's files in the CI run
(section 2). More runs than cores ran at once for most of it, so a run's time overstates its CPU
time: a mismatch sample took 71 s of CPU alone in the work tree against 1.7 to 2.6 minutes in CI.
Transient settings were chosen by measurement (`doc/failures.rst`, sections 7.9, 7.12 and 8.3):
trapezoidal integration with the KLU solver, 2.5 ps steps where a span is printed, 5 ps in the line-alone
bench, which prints the bin alone, and 10 ps in the mismatch, model and whole-circuit benches. The
whole-circuit bench runs its transistors until the last conversion has been handed to the encoder and
replays the logic in Icarus for the last results, and its logic clock is digital, so that its events carry
no time step.

| Bench | Corner | Minutes a run | Runs | Minutes |
|---|---|---|---|---|
| top | every corner | 38.4 (typical), 27.1 (slow_hot), 28.1 (slow_cold), 35.3 (fast_cold) | 4 | 128.9 |
| model, nominal (block runs, 16-stop sweep, model) | every corner | 20.7 (typical), 22.9 (slow_hot), 22.7 (slow_cold), 18.2 (fast_cold) | 4 | 84.5 |
| model, mismatch samples (block runs, model) | slow_hot | 4.6 to 4.8 | 4 | 18.9 |
| mismatch | 8 samples at slow_hot, 8 at slow_cold | 1.7 to 2.6 | 16 | 35.5 |
| latch (drawn slice) | slow_cold | 20.9 | 1 | 20.9 |
| line | slow_hot, fast_cold | 7.2, 5.4 | 2 | 12.6 |
| comparator | every corner | 1.9 to 2.1 | 4 | 8.1 |
| logic bench, RTL cases, reset | RTL | 0.2, 0.1, under 0.1 | 3 | 0.3 |
| line_alone (tdc_line) | typical, slow_hot, fast_cold | 3.8, 4.3, 3.6 | 3 | 11.7 |
| DRC, LVS and extraction (tdc_line) | | 1.5 | 1 | 1.5 |
| faults of luzem (line on a copy, model bench at four samples on a copy, logic bench on a copy) | | 10.3 in all | 3 | 10.3 |
| fault run_via_missing (LVS on a copy) | | 0.6 | 1 | 0.6 |
| Whole `.ci/run` (build, both signoff runs, RTL tests, pytest) | | 57.4 wall | | 335 CPU-minutes of user time |

The whole `.ci/run` misses the aim of 30 minutes on 8 cores and 200 CPU-minutes by far (pending
`cpu_budget`). The model bench added about 100 minutes of runs, most of it in its four 16-stop sweeps: each
freeze of the extracted line needs a read of its word, a clear of the stop latch and a fill of fresh edges
that reaches the encoder's second edges, 3 to 4 ns of the whole line a stop. On a machine with two cores
the same work would take close to three hours, past the 120-minute limit. Earlier CI runs took 50.5 minutes
and 297 CPU-minutes (7cbaead, stopped by the signoff failure before the project's tests), 50.8 minutes and
216 CPU-minutes (3e43bb4, no model bench) and 68.8 minutes and 292 CPU-minutes (61147a1).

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
that `signoff` gives it: the comparator and stop tree at five stop amplitudes, the `noise` deck for the two
jitter estimates, and the extracted line with the start converter, comparator and tree for the 72 rising and
72 falling tap delays and the leaves' freeze offsets. In the nominal run of each corner the same line run
then freezes the line 16 times, on 16 phases a sixteenth of a period apart, each after a clear and a fill of
fresh edges, and the model converts the same 16 stops, placed across two periods after E0. It prints the
precision over 10000 random stops with amplitudes from 150 to 400 mV and both jitters, after a calibration
of t_bin by code density and of the offset by one known delay, as firmware would, and the code-density DNL
and INL of FINE from the same record. The jitter figures are `.noise` estimates and say so in the model's
parameter file.

The precision at slow_hot is budgeted below from the bench figures, added in quadrature, against the model's
figure. The jitters are the `noise` bench's estimates at slow_hot on the schematic cells (each stage held at
its switching point, its output noise from 10 MHz to 100 GHz over its slope in a transient, stages taken as
independent). The sampler's decision noise is not estimated, so the plan's 2 ps stands in its row. The
mismatch term uses the 0.15 LSB target for INL after gain calibration.

| Term | Source | Figure |
|---|---|---|
| Quantization, 51.38 ps / sqrt(12) | extracted line, line bench at slow_hot | 14.8 ps |
| Cell jitter over one period, 0.078 ps a stage over 20 stages | noise bench at slow_hot, estimate | 0.35 ps |
| Sampler decision noise | not estimated; the plan's figure | 2 ps |
| Comparator jitter | noise bench at slow_hot, estimate | 0.22 ps |
| Walk, 16.0 ps spread uniformly over 150 to 400 mV | comparator bench at slow_hot | 4.6 ps |
| Mismatch INL after gain calibration, 0.15 LSB | target, not measured | 7.7 ps |
| Total | | 17.5 ps against 20 ps |
| Model at slow_hot | model bench, CI run | 15.54 ps nominal, 14.95 to 16.29 ps in four mismatch samples |

The model comes out below the budget because its figures follow quantization and walk with little else.
With the mean bin of sample 4 (51.7 ps) quantization gives 14.9 ps, and with its 3.0 ps walk the sum is
15.0 ps against the model's 14.95 ps; over the four samples what is left beyond quantization and walk comes
to 0 to 3.2 ps in quadrature, the line's own INL after calibration (0.12 to 0.19 LSB in the code density),
against the 7.7 ps that the budget takes for a 0.15 LSB target. The model also leaves out the sampler's
decision noise, for which the budget carries 2 ps. The walk changes from sample to sample with the
comparator's mismatch, from 3.0 to 20.8 ps. At 17.5 ps a 50 ps jitter reads as 53.0 ps, within the 10% that
the 23 ps system precision allows.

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
