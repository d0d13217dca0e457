LUZEM delay line mismatch bench
* ------------------------------------------------------------------------------
* mismatch.sp  edge decoding and DNL of one mismatch sample
* ------------------------------------------------------------------------------

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/tdc_line.sp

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

* Eight stops 2.5 periods apart from 3 ns, so that they fall on two clock
* phases. ENABLE clears the stop latch at the start and again from 0.75 ns to
* 1.55 ns after each stop. The latch needs about 0.8 ns of ENABLE low to clear
* HOLD, RUN returns about 0.95 ns after ENABLE falls, and a stop within about
* 0.3 ns of the ENABLE rise sets late, so 1.5 periods is too short. RUN stays
* low for about one period, the line keeps the phase of its clock record across
* each freeze, and no flush is needed between stops.
vstp   stp_src 0 pwl(0 0
+      3.00n 0 3.04n {vdd} 3.60n {vdd} 3.64n 0 5.50n 0 5.54n {vdd} 6.10n {vdd} 6.14n 0
+      8.00n 0 8.04n {vdd} 8.60n {vdd} 8.64n 0 10.50n 0 10.54n {vdd} 11.10n {vdd} 11.14n 0
+      13.00n 0 13.04n {vdd} 13.60n {vdd} 13.64n 0 15.50n 0 15.54n {vdd} 16.10n {vdd} 16.14n 0
+      18.00n 0 18.04n {vdd} 18.60n {vdd} 18.64n 0 20.50n 0 20.54n {vdd} 21.10n {vdd} 21.14n 0)
rstp   stp_src stp_in 50
xstp   stop   stp_in vdd 0 sg13g2_buf_1
venb   enb_src 0 pwl(0 0 0.5n 0 0.54n {vdd}
+      3.75n {vdd} 3.79n 0 4.55n 0 4.59n {vdd} 6.25n {vdd} 6.29n 0 7.05n 0 7.09n {vdd}
+      8.75n {vdd} 8.79n 0 9.55n 0 9.59n {vdd} 11.25n {vdd} 11.29n 0 12.05n 0 12.09n {vdd}
+      13.75n {vdd} 13.79n 0 14.55n 0 14.59n {vdd} 16.25n {vdd} 16.29n 0 17.05n 0 17.09n {vdd}
+      18.75n {vdd} 18.79n 0 19.55n 0 19.59n {vdd} 21.25n {vdd} 21.29n 0 22.05n 0 22.09n {vdd})
renb   enb_src enb_in 50
xenb   enable enb_in vdd 0 sg13g2_buf_1
xtree  stop enable run8 run7 run6 run5 run4 run3 run2 run1 run0 run_b8 run_b7 run_b6 run_b5 run_b4
+      run_b3 run_b2 run_b1 run_b0 hold stopped vdd 0 stop_tree
xflst  stq stqn 0 stopped vdd vdd 0 sg13g2_dfrbp_1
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

* Each TAP drives a flip-flop D input (clock held low) and about 20 um of route.
xff0   q0   qn0   0 tap0   vdd vdd 0 sg13g2_dfrbp_1
xff1   q1   qn1   0 tap1   vdd vdd 0 sg13g2_dfrbp_1
xff2   q2   qn2   0 tap2   vdd vdd 0 sg13g2_dfrbp_1
xff3   q3   qn3   0 tap3   vdd vdd 0 sg13g2_dfrbp_1
xff4   q4   qn4   0 tap4   vdd vdd 0 sg13g2_dfrbp_1
xff5   q5   qn5   0 tap5   vdd vdd 0 sg13g2_dfrbp_1
xff6   q6   qn6   0 tap6   vdd vdd 0 sg13g2_dfrbp_1
xff7   q7   qn7   0 tap7   vdd vdd 0 sg13g2_dfrbp_1
xff8   q8   qn8   0 tap8   vdd vdd 0 sg13g2_dfrbp_1
xff9   q9   qn9   0 tap9   vdd vdd 0 sg13g2_dfrbp_1
xff10  q10  qn10  0 tap10  vdd vdd 0 sg13g2_dfrbp_1
xff11  q11  qn11  0 tap11  vdd vdd 0 sg13g2_dfrbp_1
xff12  q12  qn12  0 tap12  vdd vdd 0 sg13g2_dfrbp_1
xff13  q13  qn13  0 tap13  vdd vdd 0 sg13g2_dfrbp_1
xff14  q14  qn14  0 tap14  vdd vdd 0 sg13g2_dfrbp_1
xff15  q15  qn15  0 tap15  vdd vdd 0 sg13g2_dfrbp_1
xff16  q16  qn16  0 tap16  vdd vdd 0 sg13g2_dfrbp_1
xff17  q17  qn17  0 tap17  vdd vdd 0 sg13g2_dfrbp_1
xff18  q18  qn18  0 tap18  vdd vdd 0 sg13g2_dfrbp_1
xff19  q19  qn19  0 tap19  vdd vdd 0 sg13g2_dfrbp_1
xff20  q20  qn20  0 tap20  vdd vdd 0 sg13g2_dfrbp_1
xff21  q21  qn21  0 tap21  vdd vdd 0 sg13g2_dfrbp_1
xff22  q22  qn22  0 tap22  vdd vdd 0 sg13g2_dfrbp_1
xff23  q23  qn23  0 tap23  vdd vdd 0 sg13g2_dfrbp_1
xff24  q24  qn24  0 tap24  vdd vdd 0 sg13g2_dfrbp_1
xff25  q25  qn25  0 tap25  vdd vdd 0 sg13g2_dfrbp_1
xff26  q26  qn26  0 tap26  vdd vdd 0 sg13g2_dfrbp_1
xff27  q27  qn27  0 tap27  vdd vdd 0 sg13g2_dfrbp_1
xff28  q28  qn28  0 tap28  vdd vdd 0 sg13g2_dfrbp_1
xff29  q29  qn29  0 tap29  vdd vdd 0 sg13g2_dfrbp_1
xff30  q30  qn30  0 tap30  vdd vdd 0 sg13g2_dfrbp_1
xff31  q31  qn31  0 tap31  vdd vdd 0 sg13g2_dfrbp_1
xff32  q32  qn32  0 tap32  vdd vdd 0 sg13g2_dfrbp_1
xff33  q33  qn33  0 tap33  vdd vdd 0 sg13g2_dfrbp_1
xff34  q34  qn34  0 tap34  vdd vdd 0 sg13g2_dfrbp_1
xff35  q35  qn35  0 tap35  vdd vdd 0 sg13g2_dfrbp_1
xff36  q36  qn36  0 tap36  vdd vdd 0 sg13g2_dfrbp_1
xff37  q37  qn37  0 tap37  vdd vdd 0 sg13g2_dfrbp_1
xff38  q38  qn38  0 tap38  vdd vdd 0 sg13g2_dfrbp_1
xff39  q39  qn39  0 tap39  vdd vdd 0 sg13g2_dfrbp_1
xff40  q40  qn40  0 tap40  vdd vdd 0 sg13g2_dfrbp_1
xff41  q41  qn41  0 tap41  vdd vdd 0 sg13g2_dfrbp_1
xff42  q42  qn42  0 tap42  vdd vdd 0 sg13g2_dfrbp_1
xff43  q43  qn43  0 tap43  vdd vdd 0 sg13g2_dfrbp_1
xff44  q44  qn44  0 tap44  vdd vdd 0 sg13g2_dfrbp_1
xff45  q45  qn45  0 tap45  vdd vdd 0 sg13g2_dfrbp_1
xff46  q46  qn46  0 tap46  vdd vdd 0 sg13g2_dfrbp_1
xff47  q47  qn47  0 tap47  vdd vdd 0 sg13g2_dfrbp_1
xff48  q48  qn48  0 tap48  vdd vdd 0 sg13g2_dfrbp_1
xff49  q49  qn49  0 tap49  vdd vdd 0 sg13g2_dfrbp_1
xff50  q50  qn50  0 tap50  vdd vdd 0 sg13g2_dfrbp_1
xff51  q51  qn51  0 tap51  vdd vdd 0 sg13g2_dfrbp_1
xff52  q52  qn52  0 tap52  vdd vdd 0 sg13g2_dfrbp_1
xff53  q53  qn53  0 tap53  vdd vdd 0 sg13g2_dfrbp_1
xff54  q54  qn54  0 tap54  vdd vdd 0 sg13g2_dfrbp_1
xff55  q55  qn55  0 tap55  vdd vdd 0 sg13g2_dfrbp_1
xff56  q56  qn56  0 tap56  vdd vdd 0 sg13g2_dfrbp_1
xff57  q57  qn57  0 tap57  vdd vdd 0 sg13g2_dfrbp_1
xff58  q58  qn58  0 tap58  vdd vdd 0 sg13g2_dfrbp_1
xff59  q59  qn59  0 tap59  vdd vdd 0 sg13g2_dfrbp_1
xff60  q60  qn60  0 tap60  vdd vdd 0 sg13g2_dfrbp_1
xff61  q61  qn61  0 tap61  vdd vdd 0 sg13g2_dfrbp_1
xff62  q62  qn62  0 tap62  vdd vdd 0 sg13g2_dfrbp_1
xff63  q63  qn63  0 tap63  vdd vdd 0 sg13g2_dfrbp_1
xff64  q64  qn64  0 tap64  vdd vdd 0 sg13g2_dfrbp_1
xff65  q65  qn65  0 tap65  vdd vdd 0 sg13g2_dfrbp_1
xff66  q66  qn66  0 tap66  vdd vdd 0 sg13g2_dfrbp_1
xff67  q67  qn67  0 tap67  vdd vdd 0 sg13g2_dfrbp_1
xff68  q68  qn68  0 tap68  vdd vdd 0 sg13g2_dfrbp_1
xff69  q69  qn69  0 tap69  vdd vdd 0 sg13g2_dfrbp_1
xff70  q70  qn70  0 tap70  vdd vdd 0 sg13g2_dfrbp_1
xff71  q71  qn71  0 tap71  vdd vdd 0 sg13g2_dfrbp_1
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

* a raw file left by an earlier run must not reach the measurement
shell rm -f mismatch.raw
tran 1p 22.4n 0 2p
write mismatch.raw
.endc
.end
