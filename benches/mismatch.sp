LUZEM delay line mismatch bench
* ------------------------------------------------------------------------------
* mismatch.sp  edge decoding and DNL of one mismatch sample
* ------------------------------------------------------------------------------


.param period = 1n

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}

vclk   src    0 pulse(0 {vdd} 0.1n 40p 40p {period/2 - 40p} {period})
rclk   src    clk_in 50
xbuf   clk    clk_in vdd 0 sg13g2_buf_8
xconv  clk    clk_p clk_n vdd 0 start_converter

* ------------------------------------------------------------------------------
* Stop path
* ------------------------------------------------------------------------------

* One stop a sample, after two clock periods of a settled line. Its phase
* steps by an eighth of a period with the sample's seed, so that over the
* samples the frozen edge falls across the bins in use. ENABLE clears the stop
* latch at the start and then stays high. A stop one period later gave the
* same DNL and bin (slow_hot sample 1: 0.05594 LSB, 51.41 ps, freeze skew
* 3.41 against 3.44 ps) in a fifth more CPU time.
.param tstop = 2.6n
vstp   stp_src 0 pwl(0 0 {tstop} 0 {tstop + 40p} {vdd})
rstp   stp_src stp_in 50
xstp   stop   stp_in vdd 0 sg13g2_buf_1
venb   enb_src 0 pwl(0 0 0.5n 0 0.54n {vdd})
renb   enb_src enb_in 50
xenb   enable enb_in vdd 0 sg13g2_buf_8
xtree  stop enable run8 run7 run6 run5 run4 run3 run2 run1 run0 run_b8 run_b7 run_b6 run_b5 run_b4
+      run_b3 run_b2 run_b1 run_b0 hold stopped vdd 0 stop_tree
xflst  stq stqn stopped 0 vdd vdd 0 sg13g2_dfrbp_1
xrst   stopped 0 cparasitic C=10f

* ------------------------------------------------------------------------------
* Line
* ------------------------------------------------------------------------------

xline  clk_p clk_n run8 run7 run6 run5 run4 run3 run2 run1 run0 run_b8 run_b7 run_b6 run_b5 run_b4
+      run_b3 run_b2 run_b1 run_b0 hold tap71 tap70 tap69 tap68 tap67 tap66 tap65 tap64 tap63 tap62
+      tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50 tap49 tap48 tap47
+      tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35 tap34 tap33 tap32
+      tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17
+      tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+      vdd 0 tdc_line

* ------------------------------------------------------------------------------
* Tap loads
* ------------------------------------------------------------------------------

* Each TAP drives a flip-flop D input and about 20 um of route, taken as 1.5 fF
* of D pin (kit Liberty) and 3 fF. A tap moves once, at the freeze, so the
* capacitor stands in for the flip-flop at a fraction of the run time.
xld0    tap0   0 cparasitic C=4.5f
xld1    tap1   0 cparasitic C=4.5f
xld2    tap2   0 cparasitic C=4.5f
xld3    tap3   0 cparasitic C=4.5f
xld4    tap4   0 cparasitic C=4.5f
xld5    tap5   0 cparasitic C=4.5f
xld6    tap6   0 cparasitic C=4.5f
xld7    tap7   0 cparasitic C=4.5f
xld8    tap8   0 cparasitic C=4.5f
xld9    tap9   0 cparasitic C=4.5f
xld10   tap10  0 cparasitic C=4.5f
xld11   tap11  0 cparasitic C=4.5f
xld12   tap12  0 cparasitic C=4.5f
xld13   tap13  0 cparasitic C=4.5f
xld14   tap14  0 cparasitic C=4.5f
xld15   tap15  0 cparasitic C=4.5f
xld16   tap16  0 cparasitic C=4.5f
xld17   tap17  0 cparasitic C=4.5f
xld18   tap18  0 cparasitic C=4.5f
xld19   tap19  0 cparasitic C=4.5f
xld20   tap20  0 cparasitic C=4.5f
xld21   tap21  0 cparasitic C=4.5f
xld22   tap22  0 cparasitic C=4.5f
xld23   tap23  0 cparasitic C=4.5f
xld24   tap24  0 cparasitic C=4.5f
xld25   tap25  0 cparasitic C=4.5f
xld26   tap26  0 cparasitic C=4.5f
xld27   tap27  0 cparasitic C=4.5f
xld28   tap28  0 cparasitic C=4.5f
xld29   tap29  0 cparasitic C=4.5f
xld30   tap30  0 cparasitic C=4.5f
xld31   tap31  0 cparasitic C=4.5f
xld32   tap32  0 cparasitic C=4.5f
xld33   tap33  0 cparasitic C=4.5f
xld34   tap34  0 cparasitic C=4.5f
xld35   tap35  0 cparasitic C=4.5f
xld36   tap36  0 cparasitic C=4.5f
xld37   tap37  0 cparasitic C=4.5f
xld38   tap38  0 cparasitic C=4.5f
xld39   tap39  0 cparasitic C=4.5f
xld40   tap40  0 cparasitic C=4.5f
xld41   tap41  0 cparasitic C=4.5f
xld42   tap42  0 cparasitic C=4.5f
xld43   tap43  0 cparasitic C=4.5f
xld44   tap44  0 cparasitic C=4.5f
xld45   tap45  0 cparasitic C=4.5f
xld46   tap46  0 cparasitic C=4.5f
xld47   tap47  0 cparasitic C=4.5f
xld48   tap48  0 cparasitic C=4.5f
xld49   tap49  0 cparasitic C=4.5f
xld50   tap50  0 cparasitic C=4.5f
xld51   tap51  0 cparasitic C=4.5f
xld52   tap52  0 cparasitic C=4.5f
xld53   tap53  0 cparasitic C=4.5f
xld54   tap54  0 cparasitic C=4.5f
xld55   tap55  0 cparasitic C=4.5f
xld56   tap56  0 cparasitic C=4.5f
xld57   tap57  0 cparasitic C=4.5f
xld58   tap58  0 cparasitic C=4.5f
xld59   tap59  0 cparasitic C=4.5f
xld60   tap60  0 cparasitic C=4.5f
xld61   tap61  0 cparasitic C=4.5f
xld62   tap62  0 cparasitic C=4.5f
xld63   tap63  0 cparasitic C=4.5f
xld64   tap64  0 cparasitic C=4.5f
xld65   tap65  0 cparasitic C=4.5f
xld66   tap66  0 cparasitic C=4.5f
xld67   tap67  0 cparasitic C=4.5f
xld68   tap68  0 cparasitic C=4.5f
xld69   tap69  0 cparasitic C=4.5f
xld70   tap70  0 cparasitic C=4.5f
xld71   tap71  0 cparasitic C=4.5f
xrt0   tap0   0 cparasitic C=3f
xrt1   tap1   0 cparasitic C=3f
xrt2   tap2   0 cparasitic C=3f
xrt3   tap3   0 cparasitic C=3f
xrt4   tap4   0 cparasitic C=3f
xrt5   tap5   0 cparasitic C=3f
xrt6   tap6   0 cparasitic C=3f
xrt7   tap7   0 cparasitic C=3f
xrt8   tap8   0 cparasitic C=3f
xrt9   tap9   0 cparasitic C=3f
xrt10  tap10  0 cparasitic C=3f
xrt11  tap11  0 cparasitic C=3f
xrt12  tap12  0 cparasitic C=3f
xrt13  tap13  0 cparasitic C=3f
xrt14  tap14  0 cparasitic C=3f
xrt15  tap15  0 cparasitic C=3f
xrt16  tap16  0 cparasitic C=3f
xrt17  tap17  0 cparasitic C=3f
xrt18  tap18  0 cparasitic C=3f
xrt19  tap19  0 cparasitic C=3f
xrt20  tap20  0 cparasitic C=3f
xrt21  tap21  0 cparasitic C=3f
xrt22  tap22  0 cparasitic C=3f
xrt23  tap23  0 cparasitic C=3f
xrt24  tap24  0 cparasitic C=3f
xrt25  tap25  0 cparasitic C=3f
xrt26  tap26  0 cparasitic C=3f
xrt27  tap27  0 cparasitic C=3f
xrt28  tap28  0 cparasitic C=3f
xrt29  tap29  0 cparasitic C=3f
xrt30  tap30  0 cparasitic C=3f
xrt31  tap31  0 cparasitic C=3f
xrt32  tap32  0 cparasitic C=3f
xrt33  tap33  0 cparasitic C=3f
xrt34  tap34  0 cparasitic C=3f
xrt35  tap35  0 cparasitic C=3f
xrt36  tap36  0 cparasitic C=3f
xrt37  tap37  0 cparasitic C=3f
xrt38  tap38  0 cparasitic C=3f
xrt39  tap39  0 cparasitic C=3f
xrt40  tap40  0 cparasitic C=3f
xrt41  tap41  0 cparasitic C=3f
xrt42  tap42  0 cparasitic C=3f
xrt43  tap43  0 cparasitic C=3f
xrt44  tap44  0 cparasitic C=3f
xrt45  tap45  0 cparasitic C=3f
xrt46  tap46  0 cparasitic C=3f
xrt47  tap47  0 cparasitic C=3f
xrt48  tap48  0 cparasitic C=3f
xrt49  tap49  0 cparasitic C=3f
xrt50  tap50  0 cparasitic C=3f
xrt51  tap51  0 cparasitic C=3f
xrt52  tap52  0 cparasitic C=3f
xrt53  tap53  0 cparasitic C=3f
xrt54  tap54  0 cparasitic C=3f
xrt55  tap55  0 cparasitic C=3f
xrt56  tap56  0 cparasitic C=3f
xrt57  tap57  0 cparasitic C=3f
xrt58  tap58  0 cparasitic C=3f
xrt59  tap59  0 cparasitic C=3f
xrt60  tap60  0 cparasitic C=3f
xrt61  tap61  0 cparasitic C=3f
xrt62  tap62  0 cparasitic C=3f
xrt63  tap63  0 cparasitic C=3f
xrt64  tap64  0 cparasitic C=3f
xrt65  tap65  0 cparasitic C=3f
xrt66  tap66  0 cparasitic C=3f
xrt67  tap67  0 cparasitic C=3f
xrt68  tap68  0 cparasitic C=3f
xrt69  tap69  0 cparasitic C=3f
xrt70  tap70  0 cparasitic C=3f
xrt71  tap71  0 cparasitic C=3f

* reltol 1e-3 gave the same mean bin as 1e-4 on the schematic line at slow_hot
* (49.304 ps both), so the looser tolerance is kept for run time.
* Trapezoidal integration with the KLU solver and a 10 ps maximum step. A 5 ps
* step on the extracted line at typical moved the mean bin by 0.033 ps against
* a 1 ps gear run (31.952 ps). Against 5 ps, 10 ps moved slow_hot sample 1 by
* under 0.001 LSB of DNL, 0.06 ps of bin and 0.003 ps of freeze skew, in 71 s
* of CPU against 153 s.
.option reltol=1e-3 method=trap klu

.control
set num_threads=1
set filetype=binary

* ------------------------------------------------------------------------------
* Waveforms for benches/mismatch_figures.py
* ------------------------------------------------------------------------------

* The rails are kept for taps 0 to 39 only, which covers one clock period of
* the line down to a 26 ps bin.
save v(stop) v(hold)
save v(run0) v(run1) v(run2) v(run3) v(run4) v(run5) v(run6) v(run7) v(run8)
save v(run_b0) v(run_b1) v(run_b2) v(run_b3) v(run_b4) v(run_b5) v(run_b6) v(run_b7) v(run_b8)
save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10)
+    v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20)
+    v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30)
+    v(tap31) v(tap32) v(tap33) v(tap34) v(tap35) v(tap36) v(tap37) v(tap38) v(tap39) v(tap40)
+    v(tap41) v(tap42) v(tap43) v(tap44) v(tap45) v(tap46) v(tap47) v(tap48) v(tap49) v(tap50)
+    v(tap51) v(tap52) v(tap53) v(tap54) v(tap55) v(tap56) v(tap57) v(tap58) v(tap59) v(tap60)
+    v(tap61) v(tap62) v(tap63) v(tap64) v(tap65) v(tap66) v(tap67) v(tap68) v(tap69) v(tap70)
+    v(tap71)
save v(xline.p2) v(xline.n2) v(xline.p3) v(xline.n3) v(xline.p4) v(xline.n4) v(xline.p5)
+    v(xline.n5) v(xline.p6) v(xline.n6) v(xline.p7) v(xline.n7) v(xline.p8) v(xline.n8)
+    v(xline.p9) v(xline.n9) v(xline.p10) v(xline.n10) v(xline.p11) v(xline.n11) v(xline.p12)
+    v(xline.n12) v(xline.p13) v(xline.n13) v(xline.p14) v(xline.n14) v(xline.p15) v(xline.n15)
+    v(xline.p16) v(xline.n16) v(xline.p17) v(xline.n17) v(xline.p18) v(xline.n18) v(xline.p19)
+    v(xline.n19) v(xline.p20) v(xline.n20) v(xline.p21) v(xline.n21) v(xline.p22) v(xline.n22)
+    v(xline.p23) v(xline.n23) v(xline.p24) v(xline.n24) v(xline.p25) v(xline.n25) v(xline.p26)
+    v(xline.n26) v(xline.p27) v(xline.n27) v(xline.p28) v(xline.n28) v(xline.p29) v(xline.n29)
+    v(xline.p30) v(xline.n30) v(xline.p31) v(xline.n31) v(xline.p32) v(xline.n32) v(xline.p33)
+    v(xline.n33) v(xline.p34) v(xline.n34) v(xline.p35) v(xline.n35) v(xline.p36) v(xline.n36)
+    v(xline.p37) v(xline.n37) v(xline.p38) v(xline.n38) v(xline.p39) v(xline.n39) v(xline.p40)
+    v(xline.n40) v(xline.p41) v(xline.n41)

* stop phase from the seed
let phase = ($seed % 8)/8*1e-9
let t_stop = 2.6e-9 + phase
alterparam tstop = $&t_stop
reset
let t_end = t_stop + 1.6e-9
echo stop_at $&t_stop

* a raw file left by an earlier run must not reach the measurement
shell rm -f mismatch.raw
* The operating point of the line with its samplers fails at some corners and
* samples (timestep too small in gmin and source stepping), so the run starts
* from zero with uic. The clock and ENABLE low settle every node within the
* first nanosecond, before anything is measured.
tran 1p $&t_end 0 10p uic
write mismatch.raw
.endc
.end
