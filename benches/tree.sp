LUZEM stop tree bench
* ------------------------------------------------------------------------------
* tree.sp  stop latch behaviour, RUN edges, skew and idle current
* ------------------------------------------------------------------------------

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vtree  vtree  0 {vdd}

* Stop clock keeps running through the whole run (rising edges 0.5n + k 1.6n).
vstop  stop_src 0 pulse(0 {vdd} 0.5n 40p 40p 0.76n 1.6n)
rstop  stop_src stop_in 50
xstop  stop   stop_in vdd 0 sg13g2_buf_1

* ENABLE rises twice while STOP is high, so only the next rising edge may set.
venb   enb_src 0 pwl(0 0 5.6n 0 5.64n {vdd} 9.4n {vdd} 9.44n 0 10.6n 0 10.64n {vdd})
renb   enb_src enb_in 50
xenb   enable enb_in vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Tree and its loads
* ------------------------------------------------------------------------------

xdut   stop enable
+      run8 run7 run6 run5 run4 run3 run2 run1 run0
+      run_b8 run_b7 run_b6 run_b5 run_b4 run_b3 run_b2 run_b1 run_b0
+      hold stopped vtree 0 stop_tree

* Each delay cell has 10.4 um of gate on RUN and 18 um on RUN_B, at 1.57 fF/um
* (17 fF and 28 fF), and each leaf strap is taken as 10 fF. Leaves 0 to 2 carry
* 9 cells and leaves 3 to 8 carry 8.
xlr0   run0   0 cparasitic C=163f
xlb0   run_b0 0 cparasitic C=262f
xlr1   run1   0 cparasitic C=163f
xlb1   run_b1 0 cparasitic C=262f
xlr2   run2   0 cparasitic C=163f
xlb2   run_b2 0 cparasitic C=262f
xlr3   run3   0 cparasitic C=146f
xlb3   run_b3 0 cparasitic C=234f
xlr4   run4   0 cparasitic C=146f
xlb4   run_b4 0 cparasitic C=234f
xlr5   run5   0 cparasitic C=146f
xlb5   run_b5 0 cparasitic C=234f
xlr6   run6   0 cparasitic C=146f
xlb6   run_b6 0 cparasitic C=234f
xlr7   run7   0 cparasitic C=146f
xlb7   run_b7 0 cparasitic C=234f
xlr8   run8   0 cparasitic C=146f
xlb8   run_b8 0 cparasitic C=234f

* HOLD reaches 72 tap buffer gates (1 fF each) over a 30 fF route.
xlhold hold    0 cparasitic C=102f

* STOPPED clocks a kit flip-flop over a 10 fF route.
xlstp  stopped 0 cparasitic C=10f
xcap   cap_q cap_qn stopped vdd vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(vtree) v(stop) v(enable) v(hold) v(stopped) i(vtree)
+    v(run0) v(run1) v(run2) v(run3) v(run4) v(run5) v(run6) v(run7) v(run8)
+    v(run_b0) v(run_b1) v(run_b2) v(run_b3) v(run_b4) v(run_b5) v(run_b6) v(run_b7) v(run_b8)
tran 1p 12.6n

let vsup = v(vtree)[0]
let vhalf = vsup/2
let vlow = 0.1*vsup
let vhigh = 0.9*vsup

* ------------------------------------------------------------------------------
* First stop, edge at 6.9 ns
* ------------------------------------------------------------------------------

meas tran t_stop when v(stop)=$&vhalf rise=1 td=6.6n
let arrival = vector(18)
let edge = vector(18)
let i = 0
let found = 0
foreach k 0 1 2 3 4 5 6 7 8
  meas tran tr_$k when v(run$k)=$&vhalf fall=1 td=6.6n
  meas tran hi_$k when v(run$k)=$&vhigh fall=1 td=6.6n
  meas tran lo_$k when v(run$k)=$&vlow fall=1 td=6.6n
  meas tran tb_$k when v(run_b$k)=$&vhalf rise=1 td=6.6n
  meas tran bl_$k when v(run_b$k)=$&vlow rise=1 td=6.6n
  meas tran bh_$k when v(run_b$k)=$&vhigh rise=1 td=6.6n
  let arrival[i] = tr_$k
  let edge[i] = lo_$k - hi_$k
  let i = i + 1
  let arrival[i] = tb_$k
  let edge[i] = bh_$k - bl_$k
  let i = i + 1
  let found = found + 1 + 0*(tr_$k + lo_$k + hi_$k + tb_$k + bl_$k + bh_$k)
end
meas tran t_hold when v(hold)=$&vhalf rise=1 td=6.6n
meas tran t_stopped when v(stopped)=$&vhalf rise=1 td=6.6n

* ------------------------------------------------------------------------------
* Latch behaviour
* ------------------------------------------------------------------------------

* no set while ENABLE is low, nor from a STOP level at ENABLE rise
meas tran early_stopped max v(stopped) from=0.2n to=6.85n
meas tran early_run min v(run0) from=0.2n to=6.85n
* the running stop clock (edge at 8.5n) must not disturb a set latch
meas tran late_run max v(run4) from=7.7n to=9.4n
* clear while ENABLE is low
meas tran clear_run find v(run8) at=10.5n
meas tran clear_run_b find v(run_b8) at=10.5n
meas tran clear_hold find v(hold) at=10.5n
* second conversion, edge at 11.7n
meas tran t_second when v(stopped)=$&vhalf rise=1 td=11.0n
meas tran i_idle avg i(vtree) from=0.9n to=4.1n

let latch_errors = (early_stopped gt vhalf) + (early_run lt vhalf) + (late_run gt vhalf)
+ + (clear_run lt vhalf) + (clear_run_b gt vhalf) + (clear_hold gt vhalf) + (t_second lt 11.6e-9)
let skew_ps = (vecmax(arrival) - vecmin(arrival))*1e12
let edge_ps = vecmax(edge)*1e12
let run_delay_ps = (tr_4 - t_stop)*1e12
let hold_delay_ps = (t_hold - t_stop)*1e12
let stopped_delay_ps = (t_stopped - t_stop)*1e12
let idle_ua = -i_idle*1e6
* A missed edge leaves a zero in arrival or edge, so no figure is printed then.
if found eq 9
  print latch_errors skew_ps edge_ps run_delay_ps hold_delay_ps stopped_delay_ps idle_ua
else
  echo leaf edge missed
end
quit
.endc

.end
