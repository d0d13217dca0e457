LUZEM whole circuit, eight conversions across two clock periods
* ------------------------------------------------------------------------------
* top.sp  Whole circuit with its logic in d_cosim
* ------------------------------------------------------------------------------

.include $ROOT/spice/luzem_core.sp

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------

* One ARM starts continuous mode, so the eight conversions follow each other as
* fast as the logic allows. Every stop is placed in the control section while
* the transient runs, from delays that the same run has measured, so the deck
* holds no figure of a corner's stop path or line.
.param period = 1n
.param edge   = 40p
.param swing  = 0.125
.param width  = 2n
.param probe  = 2.3n
.param latency = 434p
.param capture = 209p
.csparam vsup      = {vdd}
.csparam clock_mid = {0.22n}
.csparam edge_mid  = {edge/2}
.csparam stop_probe = {probe}
.csparam leg_swing  = {swing}

* CONFIG is 1 0 delta_0: continuous mode, ENABLE on E0, delta_0 in 1/64
* period. The freeze phase at which A changes, counter latency less line
* entry, capture tree and the lead of STOPPED over RUN, is about 0.13 ns at
* typical, 0.19 ns at the slow corners and 0.09 ns at fast_cold. delta_0 = 15/64
* places A's window, delta_0 + T/4 to delta_0 + 3T/4, about 100 ps clear of the
* slow setup (0.19 ns) and of the fast hold.
.param delta = 15
.csparam delta_0 = {delta}

* ------------------------------------------------------------------------------
* Bridges
* ------------------------------------------------------------------------------

* The logic's clock comes from a digital ring, an AND gate and an inverter of
* half a period, so that its edges carry no time step, as a bridge from an
* analog clock would. It is held low until an edge that falls on a time point,
* placed once the run has measured the CLK pin buffer, and from then on rises
* that buffer's delay and the counter latency after each CLK source edge. The
* STOPPED bridge carries the capture clock tree of the logic. Latency and tree
* are set in the control section from the kit's Liberty.
.model adc_start   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model clock_gate  d_and(rise_delay=1p fall_delay=1p)
.model clock_half  d_inverter(rise_delay={period/2 - 1p} fall_delay={period/2 - 1p})
.model adc_capture adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={capture} fall_delay={capture})
.model adc       adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model dac       dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model control   d_cosim(simulation="$ROOT/build/cosim/luzem_cosim.so" delay=1p)

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------

* vcore feeds the transistor blocks alone, so its current is the IP's
vcore  vddc 0 {vdd}
vdig   vddd 0 {vdd}
vhigh  high 0 {vdd}
vlow   low  0 0

* The clock source is a tanh of a sine, edges of about 40 ps, because the
* corners of a pulse source are breakpoints that restart the time step four
* times a period (15% more time points and 11% more CPU time over the first
* 16 ns at typical).
bclk   clk_src 0 v = {vdd/2} + {vdd/2}*tanh(6*sin(2*pi*(time - 0.22e-9)/{period}))
vring  ring_run 0 pulse(0 {vdd} 1 1f 1f 1 2)
rclk   clk_src clk_in 50
xclk   clk clk_in vddd 0 sg13g2_buf_8

vreset reset_src 0 pwl(0 0 2.0n 0 2.04n {vdd})
xreset reset_n reset_src vddd 0 sg13g2_buf_1
varm   arm_src 0 pwl(0 0 3.8n 0 {3.8n + edge} {vdd} 6.8n {vdd} {6.8n + edge} 0)
xarm   arm arm_src vddd 0 sg13g2_buf_1

* host register bits of CONFIG; CONFIG[7] falls once the last conversion has
* started, so that the logic stops after it
vcfg7  cfg7 0 pulse({vdd} 0 1 {edge} {edge} 1 2)
vcfg5  cfg5 0 {delta >= 32 ? vdd : 0}
vcfg4  cfg4 0 {delta % 32 >= 16 ? vdd : 0}
vcfg3  cfg3 0 {delta % 16 >= 8 ? vdd : 0}
vcfg2  cfg2 0 {delta % 8 >= 4 ? vdd : 0}
vcfg1  cfg1 0 {delta % 4 >= 2 ? vdd : 0}
vcfg0  cfg0 0 {delta % 2 >= 1 ? vdd : 0}

* CML stop legs through 50 ohm, 250 mV differential, each leg between VDD and
* VDD - 125 mV. The first pulse is a probe before the first ARM, which gives
* the stop path; each later one is placed from the control section.
vstopp stop_p_src 0 pulse({vdd - swing} {vdd} {probe} {edge} {edge} {width} 1)
vstopn stop_n_src 0 pulse({vdd} {vdd - swing} {probe} {edge} {edge} {width} 1)
rstopp stop_p_src stop_p 50
rstopn stop_n_src stop_n 50

* 20 uA bias from a source of 1 Mohm output resistance
ibias  vddd ibias 20u
rbias  vddd ibias 1meg

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------

xcore clk stop_p stop_n ibias enable
+ tap71 tap70 tap69 tap68 tap67 tap66 tap65 tap64 tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56
+ tap55 tap54 tap53 tap52 tap51 tap50 tap49 tap48 tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40
+ tap39 tap38 tap37 tap36 tap35 tap34 tap33 tap32 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24
+ tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7
+ tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ stopped vddc 0 luzem_core

* TAP loads: the tap register's D pin (0.42/0.42 um gates in sg13g2_dfrbp_1) is
* stood in for by the input of a kit sg13g2_inv_1 (0.74/1.12 um), which is
* heavier, plus 5 fF of route. 72 whole flip-flops more than doubled the CPU
* time of this bench (453 s against 204 s for 16 ns at slow_cold).
xld0   ld0   tap0   vddd 0 sg13g2_inv_1
xld1   ld1   tap1   vddd 0 sg13g2_inv_1
xld2   ld2   tap2   vddd 0 sg13g2_inv_1
xld3   ld3   tap3   vddd 0 sg13g2_inv_1
xld4   ld4   tap4   vddd 0 sg13g2_inv_1
xld5   ld5   tap5   vddd 0 sg13g2_inv_1
xld6   ld6   tap6   vddd 0 sg13g2_inv_1
xld7   ld7   tap7   vddd 0 sg13g2_inv_1
xld8   ld8   tap8   vddd 0 sg13g2_inv_1
xld9   ld9   tap9   vddd 0 sg13g2_inv_1
xld10  ld10  tap10  vddd 0 sg13g2_inv_1
xld11  ld11  tap11  vddd 0 sg13g2_inv_1
xld12  ld12  tap12  vddd 0 sg13g2_inv_1
xld13  ld13  tap13  vddd 0 sg13g2_inv_1
xld14  ld14  tap14  vddd 0 sg13g2_inv_1
xld15  ld15  tap15  vddd 0 sg13g2_inv_1
xld16  ld16  tap16  vddd 0 sg13g2_inv_1
xld17  ld17  tap17  vddd 0 sg13g2_inv_1
xld18  ld18  tap18  vddd 0 sg13g2_inv_1
xld19  ld19  tap19  vddd 0 sg13g2_inv_1
xld20  ld20  tap20  vddd 0 sg13g2_inv_1
xld21  ld21  tap21  vddd 0 sg13g2_inv_1
xld22  ld22  tap22  vddd 0 sg13g2_inv_1
xld23  ld23  tap23  vddd 0 sg13g2_inv_1
xld24  ld24  tap24  vddd 0 sg13g2_inv_1
xld25  ld25  tap25  vddd 0 sg13g2_inv_1
xld26  ld26  tap26  vddd 0 sg13g2_inv_1
xld27  ld27  tap27  vddd 0 sg13g2_inv_1
xld28  ld28  tap28  vddd 0 sg13g2_inv_1
xld29  ld29  tap29  vddd 0 sg13g2_inv_1
xld30  ld30  tap30  vddd 0 sg13g2_inv_1
xld31  ld31  tap31  vddd 0 sg13g2_inv_1
xld32  ld32  tap32  vddd 0 sg13g2_inv_1
xld33  ld33  tap33  vddd 0 sg13g2_inv_1
xld34  ld34  tap34  vddd 0 sg13g2_inv_1
xld35  ld35  tap35  vddd 0 sg13g2_inv_1
xld36  ld36  tap36  vddd 0 sg13g2_inv_1
xld37  ld37  tap37  vddd 0 sg13g2_inv_1
xld38  ld38  tap38  vddd 0 sg13g2_inv_1
xld39  ld39  tap39  vddd 0 sg13g2_inv_1
xld40  ld40  tap40  vddd 0 sg13g2_inv_1
xld41  ld41  tap41  vddd 0 sg13g2_inv_1
xld42  ld42  tap42  vddd 0 sg13g2_inv_1
xld43  ld43  tap43  vddd 0 sg13g2_inv_1
xld44  ld44  tap44  vddd 0 sg13g2_inv_1
xld45  ld45  tap45  vddd 0 sg13g2_inv_1
xld46  ld46  tap46  vddd 0 sg13g2_inv_1
xld47  ld47  tap47  vddd 0 sg13g2_inv_1
xld48  ld48  tap48  vddd 0 sg13g2_inv_1
xld49  ld49  tap49  vddd 0 sg13g2_inv_1
xld50  ld50  tap50  vddd 0 sg13g2_inv_1
xld51  ld51  tap51  vddd 0 sg13g2_inv_1
xld52  ld52  tap52  vddd 0 sg13g2_inv_1
xld53  ld53  tap53  vddd 0 sg13g2_inv_1
xld54  ld54  tap54  vddd 0 sg13g2_inv_1
xld55  ld55  tap55  vddd 0 sg13g2_inv_1
xld56  ld56  tap56  vddd 0 sg13g2_inv_1
xld57  ld57  tap57  vddd 0 sg13g2_inv_1
xld58  ld58  tap58  vddd 0 sg13g2_inv_1
xld59  ld59  tap59  vddd 0 sg13g2_inv_1
xld60  ld60  tap60  vddd 0 sg13g2_inv_1
xld61  ld61  tap61  vddd 0 sg13g2_inv_1
xld62  ld62  tap62  vddd 0 sg13g2_inv_1
xld63  ld63  tap63  vddd 0 sg13g2_inv_1
xld64  ld64  tap64  vddd 0 sg13g2_inv_1
xld65  ld65  tap65  vddd 0 sg13g2_inv_1
xld66  ld66  tap66  vddd 0 sg13g2_inv_1
xld67  ld67  tap67  vddd 0 sg13g2_inv_1
xld68  ld68  tap68  vddd 0 sg13g2_inv_1
xld69  ld69  tap69  vddd 0 sg13g2_inv_1
xld70  ld70  tap70  vddd 0 sg13g2_inv_1
xld71  ld71  tap71  vddd 0 sg13g2_inv_1
xrt0   tap0 0 cparasitic C=5f
xrt1   tap1 0 cparasitic C=5f
xrt2   tap2 0 cparasitic C=5f
xrt3   tap3 0 cparasitic C=5f
xrt4   tap4 0 cparasitic C=5f
xrt5   tap5 0 cparasitic C=5f
xrt6   tap6 0 cparasitic C=5f
xrt7   tap7 0 cparasitic C=5f
xrt8   tap8 0 cparasitic C=5f
xrt9   tap9 0 cparasitic C=5f
xrt10  tap10 0 cparasitic C=5f
xrt11  tap11 0 cparasitic C=5f
xrt12  tap12 0 cparasitic C=5f
xrt13  tap13 0 cparasitic C=5f
xrt14  tap14 0 cparasitic C=5f
xrt15  tap15 0 cparasitic C=5f
xrt16  tap16 0 cparasitic C=5f
xrt17  tap17 0 cparasitic C=5f
xrt18  tap18 0 cparasitic C=5f
xrt19  tap19 0 cparasitic C=5f
xrt20  tap20 0 cparasitic C=5f
xrt21  tap21 0 cparasitic C=5f
xrt22  tap22 0 cparasitic C=5f
xrt23  tap23 0 cparasitic C=5f
xrt24  tap24 0 cparasitic C=5f
xrt25  tap25 0 cparasitic C=5f
xrt26  tap26 0 cparasitic C=5f
xrt27  tap27 0 cparasitic C=5f
xrt28  tap28 0 cparasitic C=5f
xrt29  tap29 0 cparasitic C=5f
xrt30  tap30 0 cparasitic C=5f
xrt31  tap31 0 cparasitic C=5f
xrt32  tap32 0 cparasitic C=5f
xrt33  tap33 0 cparasitic C=5f
xrt34  tap34 0 cparasitic C=5f
xrt35  tap35 0 cparasitic C=5f
xrt36  tap36 0 cparasitic C=5f
xrt37  tap37 0 cparasitic C=5f
xrt38  tap38 0 cparasitic C=5f
xrt39  tap39 0 cparasitic C=5f
xrt40  tap40 0 cparasitic C=5f
xrt41  tap41 0 cparasitic C=5f
xrt42  tap42 0 cparasitic C=5f
xrt43  tap43 0 cparasitic C=5f
xrt44  tap44 0 cparasitic C=5f
xrt45  tap45 0 cparasitic C=5f
xrt46  tap46 0 cparasitic C=5f
xrt47  tap47 0 cparasitic C=5f
xrt48  tap48 0 cparasitic C=5f
xrt49  tap49 0 cparasitic C=5f
xrt50  tap50 0 cparasitic C=5f
xrt51  tap51 0 cparasitic C=5f
xrt52  tap52 0 cparasitic C=5f
xrt53  tap53 0 cparasitic C=5f
xrt54  tap54 0 cparasitic C=5f
xrt55  tap55 0 cparasitic C=5f
xrt56  tap56 0 cparasitic C=5f
xrt57  tap57 0 cparasitic C=5f
xrt58  tap58 0 cparasitic C=5f
xrt59  tap59 0 cparasitic C=5f
xrt60  tap60 0 cparasitic C=5f
xrt61  tap61 0 cparasitic C=5f
xrt62  tap62 0 cparasitic C=5f
xrt63  tap63 0 cparasitic C=5f
xrt64  tap64 0 cparasitic C=5f
xrt65  tap65 0 cparasitic C=5f
xrt66  tap66 0 cparasitic C=5f
xrt67  tap67 0 cparasitic C=5f
xrt68  tap68 0 cparasitic C=5f
xrt69  tap69 0 cparasitic C=5f
xrt70  tap70 0 cparasitic C=5f
xrt71  tap71 0 cparasitic C=5f

* STOPPED clocks the 128 capture registers of A and B through a tree in the
* logic, a root buffer and four buffers of 32 clock pins each. The root buffer
* loads STOPPED here, and the tree's delay is in the STOPPED bridge.
xcaproot capture_root stopped vddd 0 sg13g2_buf_8
xrtcap   capture_root 0 cparasitic C=55f
xrtstop  stopped 0 cparasitic C=20f

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

aring [ring_run] [dring_run] adc_start
aclk  [dring_run dclk_bar] dclk clock_gate
ahalf dclk dclk_bar clock_half
ain   [reset_n arm cfg7 low cfg5 cfg4 cfg3 cfg2 cfg1 cfg0]
+     [dreset_n darm dcfg7 dcfg6 dcfg5 dcfg4 dcfg3 dcfg2 dcfg1 dcfg0] adc
astop [stopped] [dstopped] adc_capture
atap  [
+ tap71 tap70 tap69 tap68 tap67 tap66 tap65 tap64 tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56
+ tap55 tap54 tap53 tap52 tap51 tap50 tap49 tap48 tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40
+ tap39 tap38 tap37 tap36 tap35 tap34 tap33 tap32 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24
+ tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7
+ tap6 tap5 tap4 tap3 tap2 tap1 tap0
+     ]
+     [
+ dtap71 dtap70 dtap69 dtap68 dtap67 dtap66 dtap65 dtap64 dtap63 dtap62 dtap61 dtap60 dtap59 dtap58
+ dtap57 dtap56 dtap55 dtap54 dtap53 dtap52 dtap51 dtap50 dtap49 dtap48 dtap47 dtap46 dtap45 dtap44
+ dtap43 dtap42 dtap41 dtap40 dtap39 dtap38 dtap37 dtap36 dtap35 dtap34 dtap33 dtap32 dtap31 dtap30
+ dtap29 dtap28 dtap27 dtap26 dtap25 dtap24 dtap23 dtap22 dtap21 dtap20 dtap19 dtap18 dtap17 dtap16
+ dtap15 dtap14 dtap13 dtap12 dtap11 dtap10 dtap9 dtap8 dtap7 dtap6 dtap5 dtap4 dtap3 dtap2 dtap1
+ dtap0
+     ] adc

acontrol [dclk dreset_n darm dcfg7 dcfg6 dcfg5 dcfg4 dcfg3 dcfg2 dcfg1 dcfg0 dstopped
+ dtap71 dtap70 dtap69 dtap68 dtap67 dtap66 dtap65 dtap64 dtap63 dtap62 dtap61 dtap60 dtap59 dtap58
+ dtap57 dtap56 dtap55 dtap54 dtap53 dtap52 dtap51 dtap50 dtap49 dtap48 dtap47 dtap46 dtap45 dtap44
+ dtap43 dtap42 dtap41 dtap40 dtap39 dtap38 dtap37 dtap36 dtap35 dtap34 dtap33 dtap32 dtap31 dtap30
+ dtap29 dtap28 dtap27 dtap26 dtap25 dtap24 dtap23 dtap22 dtap21 dtap20 dtap19 dtap18 dtap17 dtap16
+ dtap15 dtap14 dtap13 dtap12 dtap11 dtap10 dtap9 dtap8 dtap7 dtap6 dtap5 dtap4 dtap3 dtap2 dtap1
+ dtap0
+        ]
+        [denable dsclk dsdo dframe dvalid
+ dres15 dres14 dres13 dres12 dres11 dres10 dres9 dres8 dres7 dres6 dres5 dres4 dres3 dres2 dres1
+ dres0
+        ] control

aenable [denable] [enable_drive] dac
xenable enable enable_drive vddd 0 sg13g2_buf_8
xrten   enable 0 cparasitic C=10f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* The default reltol of 1e-3 took a quarter less CPU time than 1e-4 on 16 ns
* at slow_cold, and the figures here rest on edges, not on millivolts.
* Trapezoidal integration with the KLU solver and a 10 ps maximum step. A
* bridge sees a crossing at the first time point after it, so the logic's clock
* is digital, and the capture margins are taken from the analog STOPPED edge.
* The logic still sees STOPPED up to one step late, well inside the margins.
.option reltol=1e-3 method=trap klu

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Logic timing of the corner
* ------------------------------------------------------------------------------

* The logic has no layout yet, so its timing comes from the kit's Liberty of
* the library nearest the corner's supply (typ_1p20V_25C, slow_1p08V_125C,
* fast_1p32V_m40C). latency is the counter latency after the CLK pin: two
* sg13g2_buf_8 levels (4 buffer inputs and 20 fF, then 40 clock pins and
* 40 fF) and clock to Q of sg13g2_dfrbpq_1 into 10 fF, rising edges, 50 ps
* slew at the first input and each later slew from the tables. capture is the
* STOPPED tree from the same tables (4 buffer inputs and 20 fF, then 32 clock
* pins and 40 fF). setup is the D setup of sg13g2_dfrbpq_1 at its smallest
* slews; hold is taken as zero, above the library's negative figures.
if vsup gt 1.26
  let latency = 291e-12
  let capture = 146e-12
  let setup   = 80e-12
else
  if vsup lt 1.14
    let latency = 668e-12
    let capture = 314e-12
    let setup   = 190e-12
  else
    let latency = 434e-12
    let capture = 209e-12
    let setup   = 110e-12
  end
end
alterparam latency = $&latency
alterparam capture = $&capture
reset

let setup_ps = setup*1e12
let capture_ps = capture*1e12
echo delta_0 $&delta_0
echo setup_ps $&setup_ps
echo capture_ps $&capture_ps

* Freeze phases after the rising edge at tap 0 that follows E0: both edges of
* A's window (delta_0 + T/4 and delta_0 + 3T/4), 10 ps either side, over two
* periods clear of the NEAR_START window. A pair is closer than one bin at
* every corner, because two stops 40 ps apart at the edge next to the coarse
* wrap read one code at typical (doc/failures.rst). The third conversion comes
* early right after the longest one.
let t = 1e-9
let vhalf = vsup/2
let window = delta_0/64*t
let phase = vector(8)
let phase[0] = window + 1.75*t + 10e-12
let phase[1] = window + 3.25*t + 10e-12
let phase[2] = window + 1.25*t - 10e-12
let phase[3] = window + 2.25*t - 10e-12
let phase[4] = window + 1.75*t - 10e-12
let phase[5] = window + 3.25*t - 10e-12
let phase[6] = window + 1.25*t + 10e-12
let phase[7] = window + 2.75*t + 10e-12
let e0 = vector(8)
let low_leg = vsup - leg_swing

save i(vcore) v(vddc) v(clk) v(enable) v(enable_drive) v(stopped) v(stop_p) v(stop_n)
+    v(xcore.stop) v(xcore.run0) v(xcore.xline.p2) v(xcore.xline.n2)

* ------------------------------------------------------------------------------
* Delays of this run
* ------------------------------------------------------------------------------

* The operating point of the core fails at some corners (timestep too small
* in gmin and source stepping), so the run starts from zero with uic. The
* transient pauses at each step below, measures what has run so far, places
* what comes next and resumes.

* CLK pin buffer, from the first clock edge. The logic's clock starts on the
* second, so that the comparator has settled from the zero start before ENABLE
* first arms the stop latch, and RESET_N is released after that, so that the
* logic's reset levels come out before the release, as in the replay.
let ring_after = clock_mid + 0.15e-9
stop when time gt $&ring_after
tran 10p 300n 0 10p uic
delete all
meas tran t_clk when v(clk)=$&vhalf rise=1
let pin_buffer = t_clk - clock_mid
let ring_at = clock_mid + t + pin_buffer + latency - 2e-12 - 1e-15
if pin_buffer lt 1e-12 or pin_buffer gt 0.3e-9
  echo error: the CLK pin buffer reads $&pin_buffer s
  quit 1
end
alter @vring[pulse] = [ 0 $&vsup $&ring_at 1e-15 1e-15 1 2 ]
let pin_buffer_ps = pin_buffer*1e12
echo pin_buffer_ps $&pin_buffer_ps

* stop path, STOP source to RUN0 and to the comparator output, from the probe
let probe_end = stop_probe + 1.6e-9
stop when time gt $&probe_end
resume
delete all
let before = stop_probe - 10e-12
meas tran run_before find v(xcore.run0) at=$&before
if run_before lt vhalf
  echo error: the line was already stopped before the probe stop
  quit 1
end
meas tran run_probe when v(xcore.run0)=$&vhalf fall=1 td=$&stop_probe
meas tran comparator_probe when v(xcore.stop)=$&vhalf rise=1 td=$&stop_probe
let stop_path = run_probe - stop_probe - edge_mid
let comparator = comparator_probe - stop_probe - edge_mid
if stop_path lt 0 or stop_path gt 1.5e-9
  echo error: the probe stop gives a stop path of $&stop_path s
  quit 1
end
let stop_path_ps = stop_path*1e12
let comparator_ps = comparator*1e12
echo stop_path_ps $&stop_path_ps comparator_ps $&comparator_ps

* ------------------------------------------------------------------------------
* Conversions
* ------------------------------------------------------------------------------

* E0 is the fourth logic edge after the one on which ENABLE falls, found from
* the logic's own ENABLE drive and the clock ring's phase. The line entry is
* measured once, on the CLK edge before the first E0.
let k = 0
while k lt 8
  if k gt 0
    let e0_before = e0[k - 1]
    stop when time gt $&e0_before
    resume
    delete all
    stop when v(stopped) gt $&vhalf
    resume
    delete all
  end
  stop when v(enable_drive) lt $&vhalf
  resume
  delete all
  let now = time[length(time) - 1]
  let look = now - 0.2e-9
  meas tran t_flush when v(enable_drive)=$&vhalf fall=1 td=$&look
  let edges = floor((t_flush - 11e-12 - clock_mid - pin_buffer - latency)/t + 0.5)
  let e0[k] = clock_mid + (edges + 4)*t
  let e0_k = e0[k]
  unlet t_flush

  if k eq 0
    let entry_at = e0_k - 0.3e-9
    stop when time gt $&entry_at
    resume
    delete all
    let from = e0_k - t
    meas tran t_tap0 when v(xcore.xline.p2)=v(xcore.xline.n2) rise=1 td=$&from
    let entry = t_tap0 - from
    if entry lt 0 or entry gt 0.7e-9
      echo error: the line entry reads $&entry s
      quit 1
    end
    let entry_ps = entry*1e12
    echo line_entry_ps $&entry_ps
  end

  * continuous mode ends with the last conversion
  if k eq 7
    alter @vcfg7[pulse] = [ $&vsup 0 $&e0_k 40e-12 40e-12 1 2 ]
  end

  let now = time[length(time) - 1]
  let stop_at = e0_k + entry + phase[k] - stop_path - edge_mid
  if stop_at lt now + 20e-12
    echo error: the stop of conversion $&k falls before it can be placed
    quit 1
  end
  alter @vstopp[pulse] = [ $&low_leg $&vsup $&stop_at 40e-12 40e-12 2e-9 1 ]
  alter @vstopn[pulse] = [ $&vsup $&low_leg $&stop_at 40e-12 40e-12 2e-9 1 ]
  let conversion = k + 1
  let offset = stop_at + edge_mid - e0_k
  echo schedule $&conversion e0 $&e0_k offset $&offset arming_window 0
  let k = k + 1
end

* The transistors run until the last TAP word has settled; logic_replay.py
* replays the logic from its recorded pins for the results.
let e0_last = e0[7]
stop when time gt $&e0_last
resume
delete all
stop when v(stopped) gt $&vhalf
resume
delete all
let finish = time[length(time) - 1] + 2.2e-9
stop when time gt $&finish
resume
delete all
let record_end = time[length(time) - 1]
let judge_until = record_end + 40e-9
echo judge_until $&judge_until
echo record_end $&record_end

eprvcd dclk dvalid dstopped denable
+ dres15 dres14 dres13 dres12 dres11 dres10 dres9 dres8 dres7 dres6 dres5 dres4 dres3 dres2 dres1 dres0
+ dtap71 dtap70 dtap69 dtap68 dtap67 dtap66 dtap65 dtap64 dtap63 dtap62 dtap61 dtap60 dtap59 dtap58 dtap57 dtap56 dtap55 dtap54 dtap53 dtap52 dtap51 dtap50 dtap49 dtap48 dtap47 dtap46 dtap45 dtap44 dtap43 dtap42 dtap41 dtap40 dtap39 dtap38 dtap37 dtap36 dtap35 dtap34 dtap33 dtap32 dtap31 dtap30 dtap29 dtap28 dtap27 dtap26 dtap25 dtap24 dtap23 dtap22 dtap21 dtap20 dtap19 dtap18 dtap17 dtap16 dtap15 dtap14 dtap13 dtap12 dtap11 dtap10 dtap9 dtap8 dtap7 dtap6 dtap5 dtap4 dtap3 dtap2 dtap1 dtap0 > codes.vcd
* the other pins of the logic, for its replay (eprvcd takes at most 93 nodes)
eprvcd dclk dreset_n darm dcfg7 dcfg6 dcfg5 dcfg4 dcfg3 dcfg2 dcfg1 dcfg0 > pins.vcd

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* each conversion: ENABLE against its E0, delays, supply from E0 to STOPPED
let idd_worst = 0
let k = 0
while k lt 8
  let conversion = k + 1
  let e0_k = e0[k]
  let from = e0_k - 0.2e-9
  meas tran enable_at when v(enable)=$&vhalf rise=1 td=$&from
  meas tran stopped_at when v(stopped)=$&vhalf rise=1 td=$&e0_k
  meas tran stop_at when v(stop_p)=v(stop_n) rise=1 td=$&e0_k
  meas tran run_at when v(xcore.run0)=$&vhalf fall=1 td=$&e0_k
  meas tran current avg i(vcore) from=$&e0_k to=$&stopped_at
  let idd = -current*1e3
  let arming_ps = (enable_at - e0_k)*1e12
  let stop_path_ps = (run_at - stop_at)*1e12
  let stopped_path_ps = (stopped_at - stop_at)*1e12
  echo conversion $&conversion e0 $&e0_k enable $&enable_at stopped $&stopped_at idd_ma $&idd arming_ps $&arming_ps stop_path_ps $&stop_path_ps stopped_path_ps $&stopped_path_ps
  let lag = enable_at - e0_k
  if lag lt 0 or lag gt 1e-9
    echo error: ENABLE rose $&lag s after the E0 of conversion $&conversion
    quit 1
  end
  if idd gt idd_worst
    let idd_worst = idd
  end
  unlet enable_at stopped_at stop_at run_at current
  let k = k + 1
end

* supply over the seven whole conversion cycles from the first E0 to the last
let e0_first = e0[0]
meas tran cycles avg i(vcore) from=$&e0_first to=$&e0_last
let idd_cycle = -cycles*1e3
let cycle_ns = (e0_last - e0_first)*1e9/7
echo continuous cycle $&cycle_ns ns
echo idd_cycle_ma = $&idd_cycle
echo idd_conversion_ma = $&idd_worst
let idd_ma = idd_worst
if idd_cycle gt idd_ma
  let idd_ma = idd_cycle
end
echo idd_ma = $&idd_ma
.endc

.end
