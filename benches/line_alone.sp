LUZEM drawn delay line alone
* ------------------------------------------------------------------------------
* line_alone.sp  extracted line, clock and RUN from kit cells, mean bin
* ------------------------------------------------------------------------------

.param period = 1n
.csparam vsup = {vdd}

* ------------------------------------------------------------------------------
* Supplies and drivers
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vline  vline  0 {vdd}

* Complementary clock sources through 50 ohm into kit inverters. Each source is
* a tanh of a sine, edges of about 40 ps, since the corners of a pulse source
* are breakpoints that restart the time step.
bclkp  srcp   0 v = {vdd/2} - {vdd/2}*tanh(6*sin(2*pi*(time - 0.12e-9)/{period}))
bclkn  srcn   0 v = {vdd/2} + {vdd/2}*tanh(6*sin(2*pi*(time - 0.12e-9)/{period}))
rclkp  srcp   inp 50
rclkn  srcn   inn 50
xclkp  clk_p  inp vdd 0 sg13g2_inv_4
xclkn  clk_n  inn vdd 0 sg13g2_inv_4
xwclkp clk_p  0 cparasitic C=4f
xwclkn clk_n  0 cparasitic C=4f

* RUN high, RUN_B and HOLD low, each from a kit buffer as the stop tree's leaves
vhigh  high   0 {vdd}
vlow   low    0 0
xrun0  run0   high vdd 0 sg13g2_buf_8
xrun1  run1   high vdd 0 sg13g2_buf_8
xrun2  run2   high vdd 0 sg13g2_buf_8
xrun3  run3   high vdd 0 sg13g2_buf_8
xrun4  run4   high vdd 0 sg13g2_buf_8
xrun5  run5   high vdd 0 sg13g2_buf_8
xrun6  run6   high vdd 0 sg13g2_buf_8
xrun7  run7   high vdd 0 sg13g2_buf_8
xrun8  run8   high vdd 0 sg13g2_buf_8
xrb0   run_b0 low  vdd 0 sg13g2_buf_8
xrb1   run_b1 low  vdd 0 sg13g2_buf_8
xrb2   run_b2 low  vdd 0 sg13g2_buf_8
xrb3   run_b3 low  vdd 0 sg13g2_buf_8
xrb4   run_b4 low  vdd 0 sg13g2_buf_8
xrb5   run_b5 low  vdd 0 sg13g2_buf_8
xrb6   run_b6 low  vdd 0 sg13g2_buf_8
xrb7   run_b7 low  vdd 0 sg13g2_buf_8
xrb8   run_b8 low  vdd 0 sg13g2_buf_8
xhold  hold   low  vdd 0 sg13g2_buf_4

* ------------------------------------------------------------------------------
* Line and tap loads
* ------------------------------------------------------------------------------

xline  clk_p clk_n run8 run7 run6 run5 run4 run3 run2 run1 run0
+      run_b8 run_b7 run_b6 run_b5 run_b4 run_b3 run_b2 run_b1 run_b0 hold
+      tap71 tap70 tap69 tap68 tap67 tap66 tap65 tap64 tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50 tap49 tap48 tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35 tap34 tap33 tap32 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+      vline 0 tdc_line

* flip-flop D pin and route of each TAP, static while the line runs
xrt0   tap0   0 cparasitic C=4.5f
xrt1   tap1   0 cparasitic C=4.5f
xrt2   tap2   0 cparasitic C=4.5f
xrt3   tap3   0 cparasitic C=4.5f
xrt4   tap4   0 cparasitic C=4.5f
xrt5   tap5   0 cparasitic C=4.5f
xrt6   tap6   0 cparasitic C=4.5f
xrt7   tap7   0 cparasitic C=4.5f
xrt8   tap8   0 cparasitic C=4.5f
xrt9   tap9   0 cparasitic C=4.5f
xrt10  tap10  0 cparasitic C=4.5f
xrt11  tap11  0 cparasitic C=4.5f
xrt12  tap12  0 cparasitic C=4.5f
xrt13  tap13  0 cparasitic C=4.5f
xrt14  tap14  0 cparasitic C=4.5f
xrt15  tap15  0 cparasitic C=4.5f
xrt16  tap16  0 cparasitic C=4.5f
xrt17  tap17  0 cparasitic C=4.5f
xrt18  tap18  0 cparasitic C=4.5f
xrt19  tap19  0 cparasitic C=4.5f
xrt20  tap20  0 cparasitic C=4.5f
xrt21  tap21  0 cparasitic C=4.5f
xrt22  tap22  0 cparasitic C=4.5f
xrt23  tap23  0 cparasitic C=4.5f
xrt24  tap24  0 cparasitic C=4.5f
xrt25  tap25  0 cparasitic C=4.5f
xrt26  tap26  0 cparasitic C=4.5f
xrt27  tap27  0 cparasitic C=4.5f
xrt28  tap28  0 cparasitic C=4.5f
xrt29  tap29  0 cparasitic C=4.5f
xrt30  tap30  0 cparasitic C=4.5f
xrt31  tap31  0 cparasitic C=4.5f
xrt32  tap32  0 cparasitic C=4.5f
xrt33  tap33  0 cparasitic C=4.5f
xrt34  tap34  0 cparasitic C=4.5f
xrt35  tap35  0 cparasitic C=4.5f
xrt36  tap36  0 cparasitic C=4.5f
xrt37  tap37  0 cparasitic C=4.5f
xrt38  tap38  0 cparasitic C=4.5f
xrt39  tap39  0 cparasitic C=4.5f
xrt40  tap40  0 cparasitic C=4.5f
xrt41  tap41  0 cparasitic C=4.5f
xrt42  tap42  0 cparasitic C=4.5f
xrt43  tap43  0 cparasitic C=4.5f
xrt44  tap44  0 cparasitic C=4.5f
xrt45  tap45  0 cparasitic C=4.5f
xrt46  tap46  0 cparasitic C=4.5f
xrt47  tap47  0 cparasitic C=4.5f
xrt48  tap48  0 cparasitic C=4.5f
xrt49  tap49  0 cparasitic C=4.5f
xrt50  tap50  0 cparasitic C=4.5f
xrt51  tap51  0 cparasitic C=4.5f
xrt52  tap52  0 cparasitic C=4.5f
xrt53  tap53  0 cparasitic C=4.5f
xrt54  tap54  0 cparasitic C=4.5f
xrt55  tap55  0 cparasitic C=4.5f
xrt56  tap56  0 cparasitic C=4.5f
xrt57  tap57  0 cparasitic C=4.5f
xrt58  tap58  0 cparasitic C=4.5f
xrt59  tap59  0 cparasitic C=4.5f
xrt60  tap60  0 cparasitic C=4.5f
xrt61  tap61  0 cparasitic C=4.5f
xrt62  tap62  0 cparasitic C=4.5f
xrt63  tap63  0 cparasitic C=4.5f
xrt64  tap64  0 cparasitic C=4.5f
xrt65  tap65  0 cparasitic C=4.5f
xrt66  tap66  0 cparasitic C=4.5f
xrt67  tap67  0 cparasitic C=4.5f
xrt68  tap68  0 cparasitic C=4.5f
xrt69  tap69  0 cparasitic C=4.5f
xrt70  tap70  0 cparasitic C=4.5f
xrt71  tap71  0 cparasitic C=4.5f

* reltol 1e-3 as on the schematic line bench.
* Trapezoidal integration with the KLU solver and a 10 ps maximum step, chosen
* by measurement on the extracted line: at typical (8 ns run), against a 1 ps
* gear run (bin 31.952 ps), 5 ps moved the bin by 0.033 ps and 2.5 ps by
* 0.004 ps; at slow_hot 10 ps with the tanh clock gives 51.487 ps against
* 51.417 ps at 5 ps with a pulse clock, in 97 s of CPU against 165 s. The span
* moves by 2.4 ps at 5 ps, so this bench prints the bin alone; the span row is
* the line bench's, at 2.5 ps.
.option reltol=1e-3 method=trap klu

.control
set num_threads=1
save v(xline.p2) v(xline.p10) v(xline.p18) v(xline.p26) v(xline.p34) v(xline.p42) v(xline.p50) v(xline.p58) v(xline.p66) v(xline.n73) i(vline)
let vh = vsup / 2
* The operating point of the line with its samplers fails at some corners and
* samples (timestep too small in gmin and source stepping), so the run starts
* from zero with uic. The clock and the RUN drivers settle every node within
* the first nanosecond, before anything is measured.
* The run ends once the measured edges have left tap 71 (by 6.2 ns at slow_hot,
* 4.5 ns at typical and 4.3 ns at fast_cold in the CI run of 61147a1).
let t_end = 6.5e-9
if vsup gt 1.14
  let t_end = 5e-9
end
if vsup gt 1.26
  let t_end = 4.6e-9
end
tran 1p $&t_end 0 10p uic

* the same clock edge from tap 0 to tap 71, followed in steps of eight taps,
* each shorter than one period
meas tran t_rise0 when v(xline.p2)=$&vh rise=1 td=1.5n
meas tran t_rise8 when v(xline.p10)=$&vh rise=1 td=$&t_rise0
meas tran t_rise16 when v(xline.p18)=$&vh rise=1 td=$&t_rise8
meas tran t_rise24 when v(xline.p26)=$&vh rise=1 td=$&t_rise16
meas tran t_rise32 when v(xline.p34)=$&vh rise=1 td=$&t_rise24
meas tran t_rise40 when v(xline.p42)=$&vh rise=1 td=$&t_rise32
meas tran t_rise48 when v(xline.p50)=$&vh rise=1 td=$&t_rise40
meas tran t_rise56 when v(xline.p58)=$&vh rise=1 td=$&t_rise48
meas tran t_rise64 when v(xline.p66)=$&vh rise=1 td=$&t_rise56
meas tran t_rise71 when v(xline.n73)=$&vh rise=1 td=$&t_rise64
meas tran t_fall0 when v(xline.p2)=$&vh fall=1 td=1.5n
meas tran t_fall8 when v(xline.p10)=$&vh fall=1 td=$&t_fall0
meas tran t_fall16 when v(xline.p18)=$&vh fall=1 td=$&t_fall8
meas tran t_fall24 when v(xline.p26)=$&vh fall=1 td=$&t_fall16
meas tran t_fall32 when v(xline.p34)=$&vh fall=1 td=$&t_fall24
meas tran t_fall40 when v(xline.p42)=$&vh fall=1 td=$&t_fall32
meas tran t_fall48 when v(xline.p50)=$&vh fall=1 td=$&t_fall40
meas tran t_fall56 when v(xline.p58)=$&vh fall=1 td=$&t_fall48
meas tran t_fall64 when v(xline.p66)=$&vh fall=1 td=$&t_fall56
meas tran t_fall71 when v(xline.n73)=$&vh fall=1 td=$&t_fall64
* one whole clock period
meas tran i_line avg i(vline) from=3n to=4n

let span = (t_rise71 - t_rise0 + t_fall71 - t_fall0) / 2
let bin_ps = span / 71 * 1e12
let line_ma = -i_line * 1e3
echo "bin_ps = $&bin_ps"
echo "line_current_ma = $&line_ma"
.endc
.end
