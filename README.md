# LUZEM

LUZEM is a time-to-digital converter IP on IHP SG13G2. It measures the interval from a rising edge of a
1 GHz reference clock to the first rising edge of a CML stop signal after it, with bins of 50 ps or finer
over a 64 ns range. A 6-bit coarse count of clock periods is interpolated by a 72-tap pseudo-differential
delay line in which the clock runs continuously. The stop edge cuts the supply of every forward inverter and
powers a cross-coupled pair at every tap, which regenerates the frozen clock waveform to the rails. The
conversion control is synthesisable SystemVerilog. Every analog block uses sg13_lv devices at 1.08 to 1.32 V
over -20 to 85 C, from one supply.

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

| Block | Source | Function |
|---|---|---|
| delay_cell | xschem/delay_cell.sch | Latching delay cell: two gated forward inverters and a stop-powered latch |
| tap_buffer | xschem/tap_buffer.sch | Passes one tap rail to the logic while HOLD is high |
| tdc_line | spice/tdc_line.sp | 75 delay cells and 72 tap buffers |
| start_converter | xschem/start_converter.sch | Single-ended to pseudo-differential clock |
| stop_comparator | xschem/stop_comparator.sch | CML stop comparator, tail mirrored 1:10 from IBIAS |
| stop_tree | xschem/stop_tree.sch | Stop edge latch and tapered RUN/RUN_B fanout |
| luzem_core | spice/luzem_core.sp | The analog core, made of the blocks above |
| luzem_control | rtl/luzem_control.sv | Arming, counters, capture, encoder, FIFO, serial readout |

## 2. Results

Every figure below comes from the schematic netlists of the cells, with the kit's `cparasitic` wire
estimates, in the run named beside it. No block is drawn yet, so no figure is from an extracted layout, and
the real-number model is not built yet. The CI run is `signoff run signoff/luzem.toml` inside `.ci/run` on a fresh clone of commit d897512 (68 minutes on 8 cores). Its mismatch post script was then corrected (commit 11401cc) and rerun by hand on that run's waveforms, which gives the mismatch figures below.

| Row | Limit | Corner | Figure | Status | Run |
|---|---|---|---|---|---|
| line_span | at least 1.10 ns | fast_cold | 2.147 ns | met | CI run of d897512 |
| mean_bin | at most 50 ps | slow_hot | 71.5 ps | missed | CI run of d897512 |
| latch_resolve | at most 300 ps | slow_cold | 461.5 ps with the earlier stop tree; no figure with the widened tree | missed | latch bench by hand, then CI run of d897512 |
| mismatch_edges | exactly 1, 8 samples | slow_hot, slow_cold | 1 in all 8 slow_hot samples and in the 7 slow_cold samples that ran; slow_cold sample 6 fails its operating point | open | CI run of d897512, post script of 11401cc |
| mismatch_dnl | at most 0.6 LSB, 8 samples | slow_hot, slow_cold | 0.031 to 0.058 LSB in the 15 samples that ran; slow_cold sample 6 fails its operating point | open | CI run of d897512, post script of 11401cc |
| comparator_walk | at most 30 ps | every corner | 6.8 (typical), 15.9 (slow_hot), 9.2 (slow_cold), 15.6 ps (fast_cold) | met | CI run of d897512 |
| function_typical | 0 bad conversions | typical | 0 | met | signoff sim, b4bed99; CI run of d897512 |
| function_corners | 0 bad conversions | every corner | 0 at every corner | met | signoff sim, b4bed99; CI run of d897512 |
| supply_current | at most 6 mA | typical | 6.70 mA | missed | signoff sim, b4bed99; CI run of d897512 |
| review_cases_logic (project row) | 0 failures | RTL | 0 of 41 runs | met | CI run of d897512 |
| logic_reset | 0 unknown outputs | RTL | 0 | met | CI run of d897512 |
| precision, model_agreement, logic_bench, flow rows |  |  | not built | pending |  |

Misses and unbuilt parts stand in `signoff/pending` with their reasons. The design failures met on the way
are in `doc/failures.rst`, and the review of the plan is in `doc/design_review.rst`.

## 3. Use

Two commands serve the project:

```
make demo     # whole circuit at the typical corner, prints the eight codes
make test     # builds everything, runs signoff on each configuration, then the project's tests
```

`make test` calls `signoff run` on every configuration in `signoff/`. `signoff` is the sign-off tool that the
project needs, installed on the machine (see `signoff help`). Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, and it is not a
sign-off. CI runs `.ci/run`, which installs what it uses and then calls `make test`.

The tools needed are ngspice 45, xschem, Verilator (through `ngspice vlnggen`), Icarus Verilog, Python 3 with
pytest, GNU make, `signoff`, and the IHP SG13G2 PDK in `$PDK_ROOT`.

## 4. Repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells, schematics and symbols |
| spice/ | tdc_line and luzem_core above the leaf cells |
| rtl/ | luzem_control and the d_cosim top |
| benches/ | ngspice decks and their measurement scripts |
| signoff/ | Configuration, copy of the locked limits, pending list |
| doc/ | Design review, design failures |
| tests/ | Unit tests of measurement code, logic tests, cases and fixtures |
