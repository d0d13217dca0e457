LUZEM delay line bench
* ------------------------------------------------------------------------------
* line.sp  line span, mean bin and running current
* ------------------------------------------------------------------------------


.param period = 1n
.csparam vsup = {vdd}

* The stop comes once the measured edges have left tap 71 (by 6.2 ns at
* slow_hot, 4.5 ns at typical and 4.3 ns at fast_cold in the CI run of 61147a1).
.param tstop = {vdd > 1.26 ? 4.6n : vdd > 1.14 ? 5n : 6.5n}
.csparam tstop = {tstop}

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vline  vline  0 {vdd}

vclk   src    0 pulse(0 {vdd} 0.1n 40p 40p {period/2 - 40p} {period})
rclk   src    clk_in 50
xbuf   clk    clk_in vdd 0 sg13g2_buf_8
xconv  clk    clk_p clk_n vdd 0 start_converter

* ------------------------------------------------------------------------------
* Stop path
* ------------------------------------------------------------------------------

* ENABLE low clears the stop latch at the start. One stop at the end of the run
* freezes the line, to show how far the edges move after RUN.
venb   enb_src 0 pwl(0 0 1n 0 1.04n {vdd})
renb   enb_src enb_in 50
xenb   enable enb_in vdd 0 sg13g2_buf_1
vstp   stp_src 0 pwl(0 0 {tstop} 0 {tstop + 40p} {vdd})
rstp   stp_src stp_in 50
xstp   stop   stp_in vdd 0 sg13g2_buf_1
xtree  stop enable run8 run7 run6 run5 run4 run3 run2 run1 run0 run_b8 run_b7 run_b6 run_b5
+      run_b4 run_b3 run_b2 run_b1 run_b0 hold stopped vdd 0 stop_tree
xflst  stq stqn stopped 0 vdd vdd 0 sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Line
* ------------------------------------------------------------------------------

xline  clk_p clk_n run8 run7 run6 run5 run4 run3 run2 run1 run0 run_b8 run_b7 run_b6 run_b5
+      run_b4 run_b3 run_b2 run_b1 run_b0 hold tap71 tap70 tap69 tap68 tap67 tap66 tap65 tap64
+      tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50 tap49
+      tap48 tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35 tap34
+      tap33 tap32 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19
+      tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3
+      tap2 tap1 tap0 vline 0 tdc_line

* ------------------------------------------------------------------------------
* Tap loads
* ------------------------------------------------------------------------------

* Each TAP drives a flip-flop D input and about 20 um of route, taken as 1.5 fF
* of D pin (kit Liberty) and 3 fF. The tap buffers hold their outputs while the
* line runs, so a capacitor serves as well as the flip-flop here and costs less
* time.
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

* reltol 1e-3 gave the same mean bin as 1e-4 on the schematic line at slow_hot
* (49.304 ps both), so the looser tolerance is kept for run time.
* Trapezoidal integration with the KLU solver and a 2.5 ps maximum step, chosen
* by measurement on the extracted line at typical (8 ns run): against a 1 ps
* gear and a 2 ps trapezoidal run (span 2.26857 and 2.26859 ns, bin 31.952 ps),
* 2.5 ps moves the span by 0.27 ps and the bin by 0.004 ps in 359 s of CPU; 3 ps
* moved the span by 0.59 ps, and the earlier 2 ps gear step with the default
* solver by 1.3 ps in 736 s.
.option reltol=1e-3 method=trap klu

.control
set num_threads=1
save i(vline) v(run0) v(run1) v(run2) v(run3) v(run4) v(run5) v(run6) v(run7) v(run8)
save v(xline.p2) v(xline.n2) v(xline.p3) v(xline.n3) v(xline.p4) v(xline.n4) v(xline.p5) v(xline.n5) v(xline.p6) v(xline.n6) v(xline.p7) v(xline.n7) v(xline.p8) v(xline.n8) v(xline.p9) v(xline.n9) v(xline.p10) v(xline.n10) v(xline.p11) v(xline.n11) v(xline.p12) v(xline.n12) v(xline.p13) v(xline.n13)
save v(xline.p14) v(xline.n14) v(xline.p15) v(xline.n15) v(xline.p16) v(xline.n16) v(xline.p17) v(xline.n17) v(xline.p18) v(xline.n18) v(xline.p19) v(xline.n19) v(xline.p20) v(xline.n20) v(xline.p21) v(xline.n21) v(xline.p22) v(xline.n22) v(xline.p23) v(xline.n23) v(xline.p24) v(xline.n24) v(xline.p25) v(xline.n25)
save v(xline.p26) v(xline.n26) v(xline.p27) v(xline.n27) v(xline.p28) v(xline.n28) v(xline.p29) v(xline.n29) v(xline.p30) v(xline.n30) v(xline.p31) v(xline.n31) v(xline.p32) v(xline.n32) v(xline.p33) v(xline.n33) v(xline.p34) v(xline.n34) v(xline.p35) v(xline.n35) v(xline.p36) v(xline.n36) v(xline.p37) v(xline.n37)
save v(xline.p38) v(xline.n38) v(xline.p39) v(xline.n39) v(xline.p40) v(xline.n40) v(xline.p41) v(xline.n41) v(xline.p42) v(xline.n42) v(xline.p43) v(xline.n43) v(xline.p44) v(xline.n44) v(xline.p45) v(xline.n45) v(xline.p46) v(xline.n46) v(xline.p47) v(xline.n47) v(xline.p48) v(xline.n48) v(xline.p49) v(xline.n49)
save v(xline.p50) v(xline.n50) v(xline.p51) v(xline.n51) v(xline.p52) v(xline.n52) v(xline.p53) v(xline.n53) v(xline.p54) v(xline.n54) v(xline.p55) v(xline.n55) v(xline.p56) v(xline.n56) v(xline.p57) v(xline.n57) v(xline.p58) v(xline.n58) v(xline.p59) v(xline.n59) v(xline.p60) v(xline.n60) v(xline.p61) v(xline.n61)
save v(xline.p62) v(xline.n62) v(xline.p63) v(xline.n63) v(xline.p64) v(xline.n64) v(xline.p65) v(xline.n65) v(xline.p66) v(xline.n66) v(xline.p67) v(xline.n67) v(xline.p68) v(xline.n68) v(xline.p69) v(xline.n69) v(xline.p70) v(xline.n70) v(xline.p71) v(xline.n71) v(xline.p72) v(xline.n72) v(xline.p73) v(xline.n73)
let vh = vsup / 2
* The operating point of the line with its samplers fails at some corners and
* samples (timestep too small in gmin and source stepping), so the run starts
* from zero with uic. The clock and ENABLE low settle every node within the
* first nanosecond, before anything is measured.
let t_end = tstop + 1.2e-9
tran 1p $&t_end 0 2.5p uic

* ------------------------------------------------------------------------------
* Same clock edge from tap 0 to tap 71
* ------------------------------------------------------------------------------

* The edge is followed in steps of eight taps, each shorter than one period,
* so every step finds the same edge.
meas tran t_rise0 when v(xline.p2)=$&vh rise=1 td=2n
meas tran t_rise8 when v(xline.p10)=$&vh rise=1 td=$&t_rise0
meas tran t_rise16 when v(xline.p18)=$&vh rise=1 td=$&t_rise8
meas tran t_rise24 when v(xline.p26)=$&vh rise=1 td=$&t_rise16
meas tran t_rise32 when v(xline.p34)=$&vh rise=1 td=$&t_rise24
meas tran t_rise40 when v(xline.p42)=$&vh rise=1 td=$&t_rise32
meas tran t_rise48 when v(xline.p50)=$&vh rise=1 td=$&t_rise40
meas tran t_rise56 when v(xline.p58)=$&vh rise=1 td=$&t_rise48
meas tran t_rise64 when v(xline.p66)=$&vh rise=1 td=$&t_rise56
meas tran t_rise71 when v(xline.n73)=$&vh rise=1 td=$&t_rise64
meas tran t_fall0 when v(xline.p2)=$&vh fall=1 td=2n
meas tran t_fall8 when v(xline.p10)=$&vh fall=1 td=$&t_fall0
meas tran t_fall16 when v(xline.p18)=$&vh fall=1 td=$&t_fall8
meas tran t_fall24 when v(xline.p26)=$&vh fall=1 td=$&t_fall16
meas tran t_fall32 when v(xline.p34)=$&vh fall=1 td=$&t_fall24
meas tran t_fall40 when v(xline.p42)=$&vh fall=1 td=$&t_fall32
meas tran t_fall48 when v(xline.p50)=$&vh fall=1 td=$&t_fall40
meas tran t_fall56 when v(xline.p58)=$&vh fall=1 td=$&t_fall48
meas tran t_fall64 when v(xline.p66)=$&vh fall=1 td=$&t_fall56
meas tran t_fall71 when v(xline.n73)=$&vh fall=1 td=$&t_fall64

let span = (t_rise71 - t_rise0 + t_fall71 - t_fall0) / 2
let span_ns = span * 1e9
let bin_ps = span / 71 * 1e12
let skew = (t_rise71 - t_rise0 - t_fall71 + t_fall0) / 71 * 1e12

* first and last steps of the line, both edges, to show a gradient
let bin_head = (t_rise8 - t_rise0 + t_fall8 - t_fall0) / 16 * 1e12
let bin_tail = (t_rise71 - t_rise64 + t_fall71 - t_fall64) / 14 * 1e12
* one whole clock period
meas tran i_line avg i(vline) from=3n to=4n
let line_ma = -i_line * 1e3

* ------------------------------------------------------------------------------
* Edge travel after RUN
* ------------------------------------------------------------------------------

* A cell whose differential changes sign between RUN at its own leaf and the
* end of the run was crossed by an edge after the stop. The longest unbroken
* group of such cells is the travel of one edge, in taps (cell k + 2 is tap k).
meas tran t_run0 when v(run0)=$&vh fall=1 td=$&tstop
meas tran t_run1 when v(run1)=$&vh fall=1 td=$&tstop
meas tran t_run2 when v(run2)=$&vh fall=1 td=$&tstop
meas tran t_run3 when v(run3)=$&vh fall=1 td=$&tstop
meas tran t_run4 when v(run4)=$&vh fall=1 td=$&tstop
meas tran t_run5 when v(run5)=$&vh fall=1 td=$&tstop
meas tran t_run6 when v(run6)=$&vh fall=1 td=$&tstop
meas tran t_run7 when v(run7)=$&vh fall=1 td=$&tstop
meas tran t_run8 when v(run8)=$&vh fall=1 td=$&tstop
let last = length(time) - 1
let travel = 0
let group = 0
let k = 2
while k le 73
  set cell = "$&k"
  if k lt 27
    let leaf = floor(k / 9)
  else
    let leaf = 3 + floor((k - 27) / 8)
  end
  set leaf = "$&leaf"
  let t_at = t_run$leaf
  meas tran p_run find v(xline.p$cell) at=$&t_at
  meas tran n_run find v(xline.n$cell) at=$&t_at
  let before = p_run - n_run
  let after = v(xline.p$cell)[last] - v(xline.n$cell)[last]
  if before * after lt 0
    let group = group + 1
    if group gt travel
      let travel = group
    end
  else
    let group = 0
  end
  unlet p_run n_run
  let k = k + 1
end

echo "span_ns = $&span_ns"
echo "bin_ps = $&bin_ps"
echo "edge_skew_ps = $&skew"
echo "bin_head_ps = $&bin_head"
echo "bin_tail_ps = $&bin_tail"
echo "line_current_ma = $&line_ma"
echo "travel_taps = $&travel"
.endc
.end
