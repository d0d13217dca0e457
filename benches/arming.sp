LUZEM arming window, stop path and conversion logic
* ------------------------------------------------------------------------------
* arming.sp  Stops around the arming of the stop latch
* ------------------------------------------------------------------------------

.param period = 1n
.param edge   = 40p
.csparam t_period = {period}
.csparam t_edge   = {edge}
.csparam vsup     = {vdd}

* First source edge, mid-swing
.param clock_delay = 0.2n
.csparam t_clock = {clock_delay + edge/2}

* ARM every 11 cycles, nine conversions. The first is the calibration stop.
.param arm_first = 8.2n
.param arm_step  = 11n
.csparam t_arm_first = {arm_first}
.csparam t_arm_step  = {arm_step}

* 250 mV differential, each leg between VDD and VDD - 125 mV
.param swing = 0.125
.param width = 2n
.csparam v_swing = {swing}
.csparam t_width = {width}

* CONFIG: ARM mode, ENABLE on E0, delta_0 = 15/64
.param delta = 15

* ------------------------------------------------------------------------------
* Bridges
* ------------------------------------------------------------------------------

* The logic's clock is a digital ring, an AND gate and an inverter of half a
* period, held low until vring steps. Its start is set in the control section
* from the clock tree replica, so that its edges follow the CLK source by the
* pin buffer and the counter latency of this run.
.model adc_start   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model clock_gate  d_and(rise_delay=1p fall_delay=1p)
.model clock_half  d_inverter(rise_delay={period/2 - 1p} fall_delay={period/2 - 1p})
.model adc_capture adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model adc         adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model dac         dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model control     d_cosim(simulation="$ROOT/build/cosim/luzem_cosim.so" delay=1p)

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------

vcore  vddc 0 {vdd}
vdig   vddd 0 {vdd}
vhigh  high 0 {vdd}
vlow   low  0 0

vclk   clk_src  0 pulse(0 {vdd} {clock_delay} {edge} {edge} {period/2 - edge} {period})
rclk   clk_src  clk_in 50
xclk   clk      clk_in vddd 0 sg13g2_buf_8
vring  ring_run 0 pulse(0 {vdd} 1 1f 1f 1 2)

vreset reset_src 0 pwl(0 0 1.1n 0 1.14n {vdd})
xreset reset_n   reset_src vddd 0 sg13g2_buf_1
varm   arm_src   0 pwl(0 0
+ {arm_first + 0*arm_step} 0 {arm_first + 0*arm_step + edge} {vdd} {arm_first + 0*arm_step + 3n} {vdd} {arm_first + 0*arm_step + 3n + edge} 0
+ {arm_first + 1*arm_step} 0 {arm_first + 1*arm_step + edge} {vdd} {arm_first + 1*arm_step + 3n} {vdd} {arm_first + 1*arm_step + 3n + edge} 0
+ {arm_first + 2*arm_step} 0 {arm_first + 2*arm_step + edge} {vdd} {arm_first + 2*arm_step + 3n} {vdd} {arm_first + 2*arm_step + 3n + edge} 0
+ {arm_first + 3*arm_step} 0 {arm_first + 3*arm_step + edge} {vdd} {arm_first + 3*arm_step + 3n} {vdd} {arm_first + 3*arm_step + 3n + edge} 0
+ {arm_first + 4*arm_step} 0 {arm_first + 4*arm_step + edge} {vdd} {arm_first + 4*arm_step + 3n} {vdd} {arm_first + 4*arm_step + 3n + edge} 0
+ {arm_first + 5*arm_step} 0 {arm_first + 5*arm_step + edge} {vdd} {arm_first + 5*arm_step + 3n} {vdd} {arm_first + 5*arm_step + 3n + edge} 0
+ {arm_first + 6*arm_step} 0 {arm_first + 6*arm_step + edge} {vdd} {arm_first + 6*arm_step + 3n} {vdd} {arm_first + 6*arm_step + 3n + edge} 0
+ {arm_first + 7*arm_step} 0 {arm_first + 7*arm_step + edge} {vdd} {arm_first + 7*arm_step + 3n} {vdd} {arm_first + 7*arm_step + 3n + edge} 0
+ {arm_first + 8*arm_step} 0 {arm_first + 8*arm_step + edge} {vdd} {arm_first + 8*arm_step + 3n} {vdd} {arm_first + 8*arm_step + 3n + edge} 0
+ )
xarm   arm       arm_src   vddd 0 sg13g2_buf_1

* host register bits of CONFIG
vcfg5  cfg5 0 {delta >= 32 ? vdd : 0}
vcfg4  cfg4 0 {delta % 32 >= 16 ? vdd : 0}
vcfg3  cfg3 0 {delta % 16 >= 8 ? vdd : 0}
vcfg2  cfg2 0 {delta % 8 >= 4 ? vdd : 0}
vcfg1  cfg1 0 {delta % 4 >= 2 ? vdd : 0}
vcfg0  cfg0 0 {delta % 2 >= 1 ? vdd : 0}

* CML stop legs through 50 ohm. One pulse a conversion, placed in the control
* section before its edge.
vstopp stop_p_src 0 pulse({vdd - swing} {vdd} 1 {edge} {edge} {width} 2)
vstopn stop_n_src 0 pulse({vdd} {vdd - swing} 1 {edge} {edge} {width} 2)
rstopp stop_p_src stop_p 50
rstopn stop_n_src stop_n 50

* 20 uA bias from a source of 1 Mohm output resistance
ibias  vddd ibias 20u
rbias  vddd ibias 1meg

* ------------------------------------------------------------------------------
* Stop comparator and stop tree
* ------------------------------------------------------------------------------

xcomp  stop_p stop_n ibias stop vddc 0 stop_comparator
xcstop stop 0 cparasitic C=6f

xtree  stop enable
+      run8 run7 run6 run5 run4 run3 run2 run1 run0
+      run_b8 run_b7 run_b6 run_b5 run_b4 run_b3 run_b2 run_b1 run_b0
+      hold stopped vddc 0 stop_tree

* Line loads from the gate widths of delay_cell and segment_gate at 1.57 fF/um:
* 15.7 fF of RUN and 7.5 fF of RUN_B a cell, 8 fF of strap a leaf, 9 cells on
* leaves 0 to 2 and 8 on the others. HOLD reaches 144 tap buffer gates of 1 fF
* over a 30 fF route.
xlr0   run0   0 cparasitic C=149f
xlb0   run_b0 0 cparasitic C=75.5f
xlr1   run1   0 cparasitic C=149f
xlb1   run_b1 0 cparasitic C=75.5f
xlr2   run2   0 cparasitic C=149f
xlb2   run_b2 0 cparasitic C=75.5f
xlr3   run3   0 cparasitic C=134f
xlb3   run_b3 0 cparasitic C=68f
xlr4   run4   0 cparasitic C=134f
xlb4   run_b4 0 cparasitic C=68f
xlr5   run5   0 cparasitic C=134f
xlb5   run_b5 0 cparasitic C=68f
xlr6   run6   0 cparasitic C=134f
xlb6   run_b6 0 cparasitic C=68f
xlr7   run7   0 cparasitic C=134f
xlb7   run_b7 0 cparasitic C=68f
xlr8   run8   0 cparasitic C=134f
xlb8   run_b8 0 cparasitic C=68f
xlhold hold   0 cparasitic C=174f

* ------------------------------------------------------------------------------
* Clock and capture trees of the logic
* ------------------------------------------------------------------------------

* Counter latency replica: a root sg13g2_buf_8 into four buffer inputs and
* 20 fF, a leaf sg13g2_buf_8 into 40 clock pins and 40 fF, and one counter
* flip-flop toggling into 10 fF. The other buffer inputs (8.6 fF) and clock
* pins (2.8 fF) are their Liberty capacitance. It runs only until the ring is
* started, then the CLK source is held.
xcroot clock_root clk vddd 0 sg13g2_buf_8
xcrl   clock_root 0 cparasitic C=45.7f
xcleaf clock_leaf clock_root vddd 0 sg13g2_buf_8
xcll   clock_leaf 0 cparasitic C=148f
xcount count clock_leaf count_next high vddd 0 sg13g2_dfrbpq_1
xctog  count_next count vddd 0 sg13g2_inv_1
xccnt  count 0 cparasitic C=10f

* STOPPED clocks the 128 capture registers through a root sg13g2_buf_8 into
* four buffer inputs and 20 fF, and leaf buffers of 32 clock pins and 40 fF.
xsroot capture_root stopped vddd 0 sg13g2_buf_8
xsrl   capture_root 0 cparasitic C=45.7f
xsleaf capture_leaf capture_root vddd 0 sg13g2_buf_8
xsll   capture_leaf 0 cparasitic C=129f
xrtstp stopped 0 cparasitic C=20f

* ------------------------------------------------------------------------------
* Stand-in for the absent line
* ------------------------------------------------------------------------------

* The delay line is not simulated here. These 72 sources are bench stimulus in
* its place: at each freeze of RUN0 the control section sets TAP k to the level
* that the clock at tap 0 had k bins before the freeze, as a frozen line would
* hold it, so that the encoder's phase and NEAR_START can be judged. Its line
* entry and bin are set from the counter latency of this run (section Stand-in
* scale below). They are not part of the IP.
vtap0  tap0  0 0
vtap1  tap1  0 0
vtap2  tap2  0 0
vtap3  tap3  0 0
vtap4  tap4  0 0
vtap5  tap5  0 0
vtap6  tap6  0 0
vtap7  tap7  0 0
vtap8  tap8  0 0
vtap9  tap9  0 0
vtap10 tap10 0 0
vtap11 tap11 0 0
vtap12 tap12 0 0
vtap13 tap13 0 0
vtap14 tap14 0 0
vtap15 tap15 0 0
vtap16 tap16 0 0
vtap17 tap17 0 0
vtap18 tap18 0 0
vtap19 tap19 0 0
vtap20 tap20 0 0
vtap21 tap21 0 0
vtap22 tap22 0 0
vtap23 tap23 0 0
vtap24 tap24 0 0
vtap25 tap25 0 0
vtap26 tap26 0 0
vtap27 tap27 0 0
vtap28 tap28 0 0
vtap29 tap29 0 0
vtap30 tap30 0 0
vtap31 tap31 0 0
vtap32 tap32 0 0
vtap33 tap33 0 0
vtap34 tap34 0 0
vtap35 tap35 0 0
vtap36 tap36 0 0
vtap37 tap37 0 0
vtap38 tap38 0 0
vtap39 tap39 0 0
vtap40 tap40 0 0
vtap41 tap41 0 0
vtap42 tap42 0 0
vtap43 tap43 0 0
vtap44 tap44 0 0
vtap45 tap45 0 0
vtap46 tap46 0 0
vtap47 tap47 0 0
vtap48 tap48 0 0
vtap49 tap49 0 0
vtap50 tap50 0 0
vtap51 tap51 0 0
vtap52 tap52 0 0
vtap53 tap53 0 0
vtap54 tap54 0 0
vtap55 tap55 0 0
vtap56 tap56 0 0
vtap57 tap57 0 0
vtap58 tap58 0 0
vtap59 tap59 0 0
vtap60 tap60 0 0
vtap61 tap61 0 0
vtap62 tap62 0 0
vtap63 tap63 0 0
vtap64 tap64 0 0
vtap65 tap65 0 0
vtap66 tap66 0 0
vtap67 tap67 0 0
vtap68 tap68 0 0
vtap69 tap69 0 0
vtap70 tap70 0 0
vtap71 tap71 0 0

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

aring [ring_run] [dring_run] adc_start
aclk  [dring_run dclk_bar] dclk clock_gate
ahalf dclk dclk_bar clock_half
ain   [reset_n arm low low cfg5 cfg4 cfg3 cfg2 cfg1 cfg0]
+     [dreset_n darm dcfg7 dcfg6 dcfg5 dcfg4 dcfg3 dcfg2 dcfg1 dcfg0] adc
astop [capture_leaf] [dstopped] adc_capture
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
* Run
* ------------------------------------------------------------------------------

* Trapezoidal integration with KLU and a 10 ps step, as in the whole-circuit
* bench. Every stop is placed from edges of this run and judged against them.
.option reltol=1e-3 method=trap klu

.control
set num_threads=1

let vhalf = vsup/2
let t = t_period

* Stop arrival at the latch input less the arming of the latch (ENABLE at the
* core crossing half supply), one conversion each after the calibration stop
let offset = vector(8)
let offset[0] = -1000e-12
let offset[1] = -100e-12
let offset[2] = -30e-12
let offset[3] = -10e-12
let offset[4] = 10e-12
let offset[5] = 30e-12
let offset[6] = 100e-12
let offset[7] = 300e-12
let cases = length(offset)

* Stand-in scale: line entry (CLK pin to tap 0) and bin in units of the
* counter latency after the CLK pin. With the replica's 395.9 ps at typical
* they give the whole-circuit bench's line entry (211 ps) and the line's bin
* (32.0 ps), and elsewhere they follow the kit cells of the replica.
let entry_ratio = 211/395.9
let bin_ratio   = 32.0/395.9

save v(clk) v(count) v(enable) v(stop) v(stop_p) v(stop_n) v(run0) v(stopped)

* ------------------------------------------------------------------------------
* Counter latency and the logic's clock
* ------------------------------------------------------------------------------

* The run starts from zero with uic, as the whole-circuit bench does, and the
* flush of the first ARM clears any stop latched while the comparator settles.
stop when time = 3.19n
tran 10p 200n 0 10p uic

let edge_a = t_clock + t
let edge_b = t_clock + 2*t
let count_a = -1
let count_b = -1
let pin_a = -1
meas tran pin_a when v(clk)=$&vhalf rise=1 td=$&edge_a
meas tran count_a when v(count)=$&vhalf cross=1 td=$&edge_a
meas tran count_b when v(count)=$&vhalf cross=1 td=$&edge_b
let tree_a = count_a - edge_a
let tree_b = count_b - edge_b
if pin_a lt 0 or count_a lt edge_a or count_b lt edge_b or tree_a gt t or tree_b gt t
  echo error: the clock tree replica gave no counter edge within a period
  quit 1
end
let pin_buffer = pin_a - edge_a
let clock_tree = (tree_a + tree_b)/2
let latency = clock_tree - pin_buffer

* Stand-in line of this run
let entry = entry_ratio*latency
let bin = bin_ratio*latency

* The ring's first edge follows the source edge at 4 periods by the pin
* buffer and the counter latency, less 2 ps of bridge and gate.
let ring_first = t_clock + 4*t + clock_tree
let value = ring_first - 2e-12
alter @vring[pulse] = [ 0 $&vsup $&value 1f 1f 1 2 ]
alter @vclk[pulse] = [ 0 0 1 1f 1f 1 2 ]

let latency_ps = latency*1e12
let pin_ps = pin_buffer*1e12
let entry_ps = entry*1e12
let bin_ps = bin*1e12
echo counter_latency_ps $&latency_ps pin_buffer_ps $&pin_ps
echo stand_in entry_ps $&entry_ps bin_ps $&bin_ps

* ------------------------------------------------------------------------------
* Calibration stop
* ------------------------------------------------------------------------------

* The stop of conversion 1 crosses zero 0.4 ns after ENABLE reaches the core,
* well clear of the arming, and gives the comparator delay that places every
* later stop. Every later conversion arms a whole number of ARM steps after
* it, because the ring and the ARM edges keep their phase.
delete all
let value = t_arm_first + 5e-9
stop when time = $&value
resume
if v(enable)[length(time)-1] gt vhalf
  echo error: ENABLE is still high 5 ns after the first ARM
  quit 1
end
delete all
stop when v(enable) > $&vhalf
resume
let from = t_arm_first + 5e-9
let armed_first = -1
meas tran armed_first when v(enable)=$&vhalf rise=1 td=$&from
if armed_first lt from
  echo error: ENABLE did not rise for the first ARM
  quit 1
end
let e0_logic = ring_first + floor((armed_first - ring_first)/t)*t
let e0_tap = e0_logic - clock_tree + pin_buffer + entry

let value = armed_first + 0.4e-9 - t_edge/2
let leg_high = vsup
let leg_low = vsup - v_swing
alter @vstopp[pulse] = [ $&leg_low $&leg_high $&value $&t_edge $&t_edge $&t_width 2 ]
alter @vstopn[pulse] = [ $&leg_high $&leg_low $&value $&t_edge $&t_edge $&t_width 2 ]

let frozen = vector(cases + 1)
let conversion = 0
while conversion le cases
  if conversion gt 0
    * next conversion: place its stop once the latch is clear
    let arm_next = armed_first + conversion*t_arm_step
    delete all
    let value = arm_next - 2e-9
    stop when time = $&value
    resume
    if v(run0)[length(time)-1] lt vhalf
      echo error: RUN0 is low 2 ns before arming $&conversion, so the latch was not cleared
      quit 1
    end
    let value = arm_next + offset[conversion - 1] - comparator - t_edge/2
    if value lt time[length(time)-1] + 20e-12
      echo error: stop $&conversion would start before the run reaches it
      quit 1
    end
    alter @vstopp[pulse] = [ $&leg_low $&leg_high $&value $&t_edge $&t_edge $&t_width 2 ]
    alter @vstopn[pulse] = [ $&leg_high $&leg_low $&value $&t_edge $&t_edge $&t_width 2 ]
    let from = arm_next - 2e-9
  end

  * run to the freeze, or on for 6 ns without one
  delete all
  stop when v(run0) < $&vhalf
  let value = from + 6e-9
  stop when time = $&value
  resume

  if v(run0)[length(time)-1] lt vhalf
    let freeze = -1
    meas tran freeze when v(run0)=$&vhalf fall=1 td=$&from
    let frozen[conversion] = freeze

    * stand-in TAP word of the frozen line
    let tap = 0
    let fine = -1
    let before = 1
    while tap lt 72
      let age = freeze - tap*bin - e0_tap
      let phase = age - floor(age/t)*t
      let level = phase lt t/2
      let volts = level*vsup
      alter vtap$&tap = $&volts
      if before eq 1 and level eq 0 and fine lt 0 and tap gt 0
        let fine = tap
      end
      let before = level
      let tap = tap + 1
    end
    let index = conversion + 1
    echo stand_in_word $&index fine $&fine
  else
    let frozen[conversion] = -1
    let index = conversion + 1
    echo no freeze in conversion $&index
  end

  if conversion eq 0
    * comparator delay and stop path of the calibration stop
    let stop_in = -1
    let stop_latch = -1
    meas tran stop_in when v(stop_p)=v(stop_n) rise=1 td=$&from
    meas tran stop_latch when v(stop)=$&vhalf rise=1 td=$&from
    if stop_in lt from or stop_latch lt stop_in or frozen[0] lt stop_latch
      echo error: the calibration stop was not seen
      quit 1
    end
    let comparator = stop_latch - stop_in
    let comparator_ps = comparator*1e12
    let path_ps = (frozen[0] - stop_in)*1e12
    echo comparator_ps $&comparator_ps stop_path_ps $&path_ps
  end
  let conversion = conversion + 1
end

* results of the last conversion come about 23 cycles after its stop
delete all
let value = armed_first + cases*t_arm_step + 26e-9
stop when time = $&value
resume

eprvcd dclk dvalid denable dstopped
+ dres15 dres14 dres13 dres12 dres11 dres10 dres9 dres8 dres7 dres6 dres5 dres4 dres3 dres2 dres1 dres0 > codes.vcd

* ------------------------------------------------------------------------------
* Each conversion
* ------------------------------------------------------------------------------

let low_level = 0.1*vsup
let high_level = 0.9*vsup
let conversion = 0
while conversion le cases
  let index = conversion + 1
  let arm_next = armed_first + conversion*t_arm_step
  let from = arm_next - 2e-9
  let planned = 0.4e-9 + comparator
  if conversion gt 0
    let planned = offset[conversion - 1]
  end
  let armed = -1
  let armed_low = -1
  let armed_high = -1
  let stop_latch = -1
  meas tran armed when v(enable)=$&vhalf rise=1 td=$&from
  meas tran armed_low when v(enable)=$&low_level rise=1 td=$&from
  meas tran armed_high when v(enable)=$&high_level rise=1 td=$&from
  meas tran stop_latch when v(stop)=$&vhalf rise=1 td=$&from
  if armed lt from or armed gt arm_next + 1e-9
    let armed = -1
    let armed_low = -1
    let armed_high = -1
  end
  let e0_logic = ring_first + floor((arm_next - ring_first)/t)*t
  let e0_source = e0_logic - clock_tree
  let e0_tap = e0_source + pin_buffer + entry
  let freeze = frozen[conversion]
  echo case $&index planned $&planned e0_source $&e0_source e0_tap $&e0_tap armed $&armed armed_low $&armed_low armed_high $&armed_high latch $&stop_latch freeze $&freeze
  let conversion = conversion + 1
end
echo period $&t bin $&bin
quit
.endc

.end
