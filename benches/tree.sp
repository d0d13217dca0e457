LUZEM stop tree bench
* ------------------------------------------------------------------------------
* tree.sp  stop latch behaviour, RUN edges, skew and idle current
* ------------------------------------------------------------------------------


* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vtree  vtree  0 {vdd}

* Stop clock keeps running through the whole run (rising edges 0.5n + k 1.6n).
vstop  stop_src 0 pulse(0 {vdd} 0.5n 40p 40p 0.76n 1.6n)
rstop  stop_src stop_in 50
xstop  stop   stop_in vdd 0 sg13g2_buf_1

* ENABLE first rises while STOP is low, so the STOP edge at 5.3 ns sets the
* latch. It rises again at 8.6 ns while STOP is already high, which must set the
* latch at once, as the arming time.
venb   enb_src 0 pwl(0 0 4.6n 0 4.64n {vdd} 7.0n {vdd} 7.04n 0 8.6n 0 8.64n {vdd})
renb   enb_src enb_in 50
xenb   enable enb_in vdd 0 sg13g2_buf_8

* ------------------------------------------------------------------------------
* Tree and its loads
* ------------------------------------------------------------------------------

xdut   stop enable
+      run8 run7 run6 run5 run4 run3 run2 run1 run0
+      run_b8 run_b7 run_b6 run_b5 run_b4 run_b3 run_b2 run_b1 run_b0
+      hold stopped vtree 0 stop_tree

* Each delay cell carries about 10 um of gate on RUN (its share of the segment
* footer, the sampler's PMOS tail and kick devices, the 0.5 x 1 um kick gate
* taken by area) and 4.8 um on RUN_B, at 1.57 fF/um (15.7 fF and 7.5 fF), and
* each leaf strap is 8 fF. Leaves 0 to 2 carry 9 cells and leaves 3 to 8 carry 8.
xlr0   run0   0 cparasitic C=149f
xlb0   run_b0 0 cparasitic C=76f
xlr1   run1   0 cparasitic C=149f
xlb1   run_b1 0 cparasitic C=76f
xlr2   run2   0 cparasitic C=149f
xlb2   run_b2 0 cparasitic C=76f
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

* HOLD reaches 144 tap buffer gates (1 fF each) over a 30 fF route.
xlhold hold    0 cparasitic C=174f

* STOPPED clocks a kit flip-flop over a 10 fF route.
xlstp  stopped 0 cparasitic C=10f
xcap   cap_q cap_qn stopped vdd vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(vtree) v(stop) v(enable) v(hold) v(stopped) i(vtree)
+    v(run0) v(run1) v(run2) v(run3) v(run4) v(run5) v(run6) v(run7) v(run8)
+    v(run_b0) v(run_b1) v(run_b2) v(run_b3) v(run_b4) v(run_b5) v(run_b6) v(run_b7) v(run_b8)
tran 1p 10.2n

let vsup = v(vtree)[0]
let vhalf = vsup/2
let vlow = 0.1*vsup
let vhigh = 0.9*vsup

* ------------------------------------------------------------------------------
* First stop, edge at 5.3 ns
* ------------------------------------------------------------------------------

meas tran t_stop when v(stop)=$&vhalf rise=1 td=5.0n
let arrival = vector(18)
let edge = vector(18)
let i = 0
let found = 0
foreach k 0 1 2 3 4 5 6 7 8
  meas tran tr_$k when v(run$k)=$&vhalf fall=1 td=5.0n
  meas tran hi_$k when v(run$k)=$&vhigh fall=1 td=5.0n
  meas tran lo_$k when v(run$k)=$&vlow fall=1 td=5.0n
  meas tran tb_$k when v(run_b$k)=$&vhalf rise=1 td=5.0n
  meas tran bl_$k when v(run_b$k)=$&vlow rise=1 td=5.0n
  meas tran bh_$k when v(run_b$k)=$&vhigh rise=1 td=5.0n
  let arrival[i] = tr_$k
  let edge[i] = lo_$k - hi_$k
  let i = i + 1
  let arrival[i] = tb_$k
  let edge[i] = bh_$k - bl_$k
  let i = i + 1
  let found = found + 1 + 0*(tr_$k + lo_$k + hi_$k + tb_$k + bl_$k + bh_$k)
end
meas tran t_hold when v(hold)=$&vhalf rise=1 td=5.0n
meas tran hold_lo when v(hold)=$&vlow rise=1 td=5.0n
meas tran hold_hi when v(hold)=$&vhigh rise=1 td=5.0n
meas tran stopped_lo when v(stopped)=$&vlow rise=1 td=5.0n
meas tran stopped_hi when v(stopped)=$&vhigh rise=1 td=5.0n
meas tran t_stopped when v(stopped)=$&vhalf rise=1 td=5.0n

* ------------------------------------------------------------------------------
* Latch behaviour
* ------------------------------------------------------------------------------

* no set while ENABLE is low
meas tran early_stopped max v(stopped) from=0.2n to=5.25n
meas tran early_run min v(run0) from=0.2n to=5.25n
* the running stop clock (edge at 6.9n) must not disturb a set latch
meas tran late_run max v(run4) from=6.0n to=7.0n
* clear while ENABLE is low
meas tran clear_run find v(run8) at=8.5n
meas tran clear_run_b find v(run_b8) at=8.5n
meas tran clear_hold find v(hold) at=8.5n
* STOP already high when ENABLE rises at 8.6n: set at the arming time
meas tran t_arm when v(enable)=$&vhalf rise=2
meas tran t_second when v(stopped)=$&vhalf rise=1 td=8.55n
meas tran i_idle avg i(vtree) from=0.9n to=4.1n

let arming_ps = (t_second - t_arm)*1e12
let latch_errors = (early_stopped gt vhalf) + (early_run lt vhalf) + (late_run gt vhalf)
+ + (clear_run lt vhalf) + (clear_run_b gt vhalf) + (clear_hold gt vhalf) + (arming_ps gt 500)
let skew_ps = (vecmax(arrival) - vecmin(arrival))*1e12
let edge_ps = vecmax(edge)*1e12
let run_delay_ps = (tr_4 - t_stop)*1e12
let hold_delay_ps = (t_hold - t_stop)*1e12
let hold_edge_ps = (hold_hi - hold_lo)*1e12
let stopped_edge_ps = (stopped_hi - stopped_lo)*1e12
let stopped_delay_ps = (t_stopped - t_stop)*1e12
let idle_ua = -i_idle*1e6
* A missed edge leaves a zero in arrival or edge, so no figure is printed then.
if found eq 9
  print latch_errors skew_ps edge_ps run_delay_ps hold_delay_ps stopped_delay_ps arming_ps hold_edge_ps stopped_edge_ps idle_ua
else
  echo leaf edge missed
end
quit
.endc

.end
