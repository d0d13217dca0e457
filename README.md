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

RESULTS_TABLE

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
