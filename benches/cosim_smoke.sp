LUZEM control co-simulation smoke test
* ------------------------------------------------------------------------------
* cosim_smoke.sp  luzem_control in d_cosim against kit cells
* ------------------------------------------------------------------------------


* ------------------------------------------------------------------------------
* Bridges
* ------------------------------------------------------------------------------

* The clock bridge carries the counter latency after the IP's CLK pin, about
* 470 ps at the typical corner, from the kit's sg13g2_stdcell_typ_1p20V_25C
* Liberty. sg13g2_dfrbpq_1 gives 0.21 ns from CLK to Q into about 7 fF after a
* 0.10 ns clock edge. A root sg13g2_buf_8 into four sg13g2_buf_8 gives 0.11 ns,
* and each leaf sg13g2_buf_8 into 32 clock pins and 30 fF of route 0.14 ns.
* d_cosim itself delays its outputs by 1 ns unless told otherwise, which would
* move every logic event by a whole clock cycle.
.model adc_clock adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=470p fall_delay=470p)
.model adc       adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model dac       dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model control   d_cosim(simulation="$ROOT/build/cosim/luzem_cosim.so" delay=1p)

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------

vdd    vdd      0 {vdd}
vhigh  high     0 {vdd}
vlow   low      0 0
vclk   src      0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
rclk   src      clk_in 50
xclk   clk      clk_in vdd 0 sg13g2_buf_8

vreset reset_in 0 pwl(0 0 5.1n 0 5.14n {vdd})
varm   arm_in   0 pwl(0 0 10.2n 0 10.24n {vdd} 13.2n {vdd} 13.24n 0
+                     30.2n 0 30.24n {vdd} 33.2n {vdd} 33.24n 0
+                     50.2n 0 50.24n {vdd} 53.2n {vdd} 53.24n 0)
xreset reset_n  reset_in vdd 0 sg13g2_buf_1
xarm   arm      arm_in   vdd 0 sg13g2_buf_1

* Behavioural stop latch, CONFIG 0001 0000 (delta_0 16/64, ENABLE on E0, ARM
* mode). The first stop is caught 0.5625 T after the second rising edge reached
* tap 0 (A read, RESULT 0x010d), the second 0.05 T after the third (B read,
* RESULT 0x0182), and the third conversion has no stop (RESULT 0xbf80). Each
* STOPPED edge lies at E0 + m + phase - delta_0 at the counters. The taps follow
* a 45 ps bin and share four waveforms, named by their level in the first and
* second conversion.
vstop  stop_in  0 pwl(0 0 19.05n 0 19.09n {vdd} 34.2n {vdd} 34.24n 0
+                     39.47n 0 39.51n {vdd} 54.2n {vdd} 54.24n 0)
xstop  stopped  stop_in vdd 0 sg13g2_buf_1
vtap00 tap_00   0 0
vtap10 tap_10   0 pwl(0 0 19.25n 0 19.29n {vdd} 34.2n {vdd} 34.24n 0)
vtap01 tap_01   0 pwl(0 0 39.67n 0 39.71n {vdd} 54.2n {vdd} 54.24n 0)
vtap11 tap_11   0 pwl(0 0 19.25n 0 19.29n {vdd} 34.2n {vdd} 34.24n 0
+                     39.67n 0 39.71n {vdd} 54.2n {vdd} 54.24n 0)

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* The bit order of both vectors is proven by tests/logic/cosim_bus.sp, which
* runs a walking one through the same port layout.

aclk   [clk] [d_clk] adc_clock
ain    [reset_n arm low low low high low low low low stopped]
+      [d_reset_n d_arm d_config7 d_config6 d_config5 d_config4 d_config3 d_config2
+       d_config1 d_config0 d_stopped] adc
atap   [
+ tap_10 tap_10 tap_10 tap_00 tap_01 tap_01 tap_01 tap_01 tap_01 tap_01 tap_01 tap_01
+ tap_01 tap_01 tap_01 tap_10 tap_10 tap_10 tap_10 tap_10 tap_10 tap_10 tap_10 tap_10
+ tap_10 tap_10 tap_01 tap_01 tap_01 tap_01 tap_01 tap_01 tap_01 tap_01 tap_01 tap_01
+ tap_01 tap_10 tap_10 tap_10 tap_10 tap_10 tap_10 tap_10 tap_10 tap_10 tap_10 tap_10
+ tap_01 tap_01 tap_01 tap_01 tap_01 tap_01 tap_01 tap_01 tap_01 tap_01 tap_01 tap_10
+ tap_10 tap_10 tap_10 tap_10 tap_10 tap_10 tap_10 tap_10 tap_10 tap_10 tap_01 tap_01
+      ]
+      [
+ d_tap71 d_tap70 d_tap69 d_tap68 d_tap67 d_tap66 d_tap65 d_tap64 d_tap63 d_tap62 d_tap61 d_tap60
+ d_tap59 d_tap58 d_tap57 d_tap56 d_tap55 d_tap54 d_tap53 d_tap52 d_tap51 d_tap50 d_tap49 d_tap48
+ d_tap47 d_tap46 d_tap45 d_tap44 d_tap43 d_tap42 d_tap41 d_tap40 d_tap39 d_tap38 d_tap37 d_tap36
+ d_tap35 d_tap34 d_tap33 d_tap32 d_tap31 d_tap30 d_tap29 d_tap28 d_tap27 d_tap26 d_tap25 d_tap24
+ d_tap23 d_tap22 d_tap21 d_tap20 d_tap19 d_tap18 d_tap17 d_tap16 d_tap15 d_tap14 d_tap13 d_tap12
+ d_tap11 d_tap10 d_tap9 d_tap8 d_tap7 d_tap6 d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0
+      ] adc

acontrol [d_clk d_reset_n d_arm d_config7 d_config6 d_config5 d_config4 d_config3
+         d_config2 d_config1 d_config0 d_stopped
+ d_tap71 d_tap70 d_tap69 d_tap68 d_tap67 d_tap66 d_tap65 d_tap64 d_tap63 d_tap62 d_tap61 d_tap60
+ d_tap59 d_tap58 d_tap57 d_tap56 d_tap55 d_tap54 d_tap53 d_tap52 d_tap51 d_tap50 d_tap49 d_tap48
+ d_tap47 d_tap46 d_tap45 d_tap44 d_tap43 d_tap42 d_tap41 d_tap40 d_tap39 d_tap38 d_tap37 d_tap36
+ d_tap35 d_tap34 d_tap33 d_tap32 d_tap31 d_tap30 d_tap29 d_tap28 d_tap27 d_tap26 d_tap25 d_tap24
+ d_tap23 d_tap22 d_tap21 d_tap20 d_tap19 d_tap18 d_tap17 d_tap16 d_tap15 d_tap14 d_tap13 d_tap12
+ d_tap11 d_tap10 d_tap9 d_tap8 d_tap7 d_tap6 d_tap5 d_tap4 d_tap3 d_tap2 d_tap1 d_tap0
+        ]
+        [d_enable d_sclk d_sdo d_frame d_valid
+         d_result15 d_result14 d_result13 d_result12 d_result11 d_result10 d_result9 d_result8 d_result7 d_result6 d_result5 d_result4 d_result3 d_result2 d_result1 d_result0]
+        control

aout   [d_enable d_sclk d_sdo d_frame d_valid
+       d_result15 d_result14 d_result13 d_result12 d_result11 d_result10 d_result9 d_result8 d_result7 d_result6 d_result5 d_result4 d_result3 d_result2 d_result1 d_result0]
+      [a_enable a_sclk a_sdo a_frame a_valid
+       a_result15 a_result14 a_result13 a_result12 a_result11 a_result10 a_result9 a_result8 a_result7 a_result6 a_result5 a_result4 a_result3 a_result2 a_result1 a_result0] dac

* ------------------------------------------------------------------------------
* Kit cells on every output, into a route load
* ------------------------------------------------------------------------------

xenable  enable    a_enable   vdd 0 sg13g2_buf_1
xsclk    sclk      a_sclk     vdd 0 sg13g2_buf_1
xsdo     sdo       a_sdo      vdd 0 sg13g2_buf_1
xframe   frame     a_frame    vdd 0 sg13g2_buf_1
xvalid   valid     a_valid    vdd 0 sg13g2_buf_1
xout15  result15  a_result15  vdd 0 sg13g2_buf_1
xout14  result14  a_result14  vdd 0 sg13g2_buf_1
xout13  result13  a_result13  vdd 0 sg13g2_buf_1
xout12  result12  a_result12  vdd 0 sg13g2_buf_1
xout11  result11  a_result11  vdd 0 sg13g2_buf_1
xout10  result10  a_result10  vdd 0 sg13g2_buf_1
xout9   result9   a_result9   vdd 0 sg13g2_buf_1
xout8   result8   a_result8   vdd 0 sg13g2_buf_1
xout7   result7   a_result7   vdd 0 sg13g2_buf_1
xout6   result6   a_result6   vdd 0 sg13g2_buf_1
xout5   result5   a_result5   vdd 0 sg13g2_buf_1
xout4   result4   a_result4   vdd 0 sg13g2_buf_1
xout3   result3   a_result3   vdd 0 sg13g2_buf_1
xout2   result2   a_result2   vdd 0 sg13g2_buf_1
xout1   result1   a_result1   vdd 0 sg13g2_buf_1
xout0   result0   a_result0   vdd 0 sg13g2_buf_1

xloaden  enable    0 cparasitic C=5f
xloadsc  sclk      0 cparasitic C=5f
xloadsd  sdo       0 cparasitic C=5f
xloadfr  frame     0 cparasitic C=5f
xloadva  valid     0 cparasitic C=5f
xload15 result15  0 cparasitic C=5f
xload14 result14  0 cparasitic C=5f
xload13 result13  0 cparasitic C=5f
xload12 result12  0 cparasitic C=5f
xload11 result11  0 cparasitic C=5f
xload10 result10  0 cparasitic C=5f
xload9  result9   0 cparasitic C=5f
xload8  result8   0 cparasitic C=5f
xload7  result7   0 cparasitic C=5f
xload6  result6   0 cparasitic C=5f
xload5  result5   0 cparasitic C=5f
xload4  result4   0 cparasitic C=5f
xload3  result3   0 cparasitic C=5f
xload2  result2   0 cparasitic C=5f
xload1  result1   0 cparasitic C=5f
xload0  result0   0 cparasitic C=5f

.control
set num_threads=1
save v(vdd) v(clk) v(arm) v(stopped) v(enable) v(sclk) v(frame) v(valid)
+ v(result15) v(result14) v(result13) v(result12) v(result11) v(result10) v(result9) v(result8) v(result7) v(result6) v(result5) v(result4) v(result3) v(result2) v(result1) v(result0)
tran 2p 156n

* edges of the first conversion
let vhalf = v(vdd)[0]/2
meas tran t_clk     when v(clk)=$&vhalf rise=1
meas tran t_arm     when v(arm)=$&vhalf rise=1
meas tran t_fall    when v(enable)=$&vhalf fall=1 td=8n
meas tran t_rise    when v(enable)=$&vhalf rise=1 td=14n
meas tran t_stopped when v(stopped)=$&vhalf rise=1
meas tran t_frame   when v(frame)=$&vhalf rise=1
meas tran t_sclk1   when v(sclk)=$&vhalf rise=5
meas tran t_sclk2   when v(sclk)=$&vhalf rise=6
meas tran valid_1   when v(valid)=$&vhalf rise=1
meas tran valid_2   when v(valid)=$&vhalf rise=2
meas tran valid_3   when v(valid)=$&vhalf rise=3

* RESULT read 0.5 ns into each VALID strobe
let read_1 = valid_1 + 0.5e-9
let read_2 = valid_2 + 0.5e-9
let read_3 = valid_3 + 0.5e-9
let result_1 = 0
let result_2 = 0
let result_3 = 0
let weight   = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran level_1 find v(result$bit) at=$&read_1
  meas tran level_2 find v(result$bit) at=$&read_2
  meas tran level_3 find v(result$bit) at=$&read_3
  let result_1 = result_1 + weight * (level_1 gt vhalf)
  let result_2 = result_2 + weight * (level_2 gt vhalf)
  let result_3 = result_3 + weight * (level_3 gt vhalf)
  let weight   = weight * 2
end

let bad_words = (result_1 ne 269) + (result_2 ne 386) + (result_3 ne 49024)
let sclk_period_ns      = (t_sclk2 - t_sclk1)*1e9
let valid_after_stop_ns = (valid_1 - t_stopped)*1e9
let clk_first_ns        = t_clk*1e9
let arm_ns              = t_arm*1e9
let enable_fall_ns      = t_fall*1e9
let enable_rise_ns      = t_rise*1e9
let frame_ns            = t_frame*1e9
print result_1 result_2 result_3 bad_words
print clk_first_ns arm_ns enable_fall_ns enable_rise_ns frame_ns sclk_period_ns valid_after_stop_ns
quit
.endc

.end
