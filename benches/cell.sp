LUZEM single delay cell bench
* ------------------------------------------------------------------------------
* cell.sp  single delay cell, bin and latch resolve
* ------------------------------------------------------------------------------


.param period = 1n
.param tbase  = 20n
.param toff   = 0
.csparam vsup = {vdd}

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
* Line of eight cells, cell 3 under test
* ------------------------------------------------------------------------------

* Neighbours are twisted (IN_P of the next cell on OUT_N), so each rail is one
* inverter chain and tap k reads OUT_P on even k and OUT_N on odd k.
x0     clk_p  clk_n  p0 n0 run run_b vline 0 delay_cell
x1     n0     p0     p1 n1 run run_b vline 0 delay_cell
x2     n1     p1     p2 n2 run run_b vline 0 delay_cell
x3     n2     p2     p3 n3 run run_b vline 0 delay_cell
x4     n3     p3     p4 n4 run run_b vline 0 delay_cell
x5     n4     p4     p5 n5 run run_b vline 0 delay_cell
x6     n5     p5     p6 n6 run run_b vline 0 delay_cell
x7     n6     p6     p7 n7 run run_b vline 0 delay_cell

* tap buffers, read rail and balance load
xt1    n1 hold tap1 vdd 0 tap_buffer
xu1    p1 hold bal1 vdd 0 tap_buffer
xt2    p2 hold tap2 vdd 0 tap_buffer
xu2    n2 hold bal2 vdd 0 tap_buffer
xt3    n3 hold tap3 vdd 0 tap_buffer
xu3    p3 hold bal3 vdd 0 tap_buffer
xt4    p4 hold tap4 vdd 0 tap_buffer
xu4    n4 hold bal4 vdd 0 tap_buffer
xt5    n5 hold tap5 vdd 0 tap_buffer
xu5    p5 hold bal5 vdd 0 tap_buffer
xc1    tap1 0 cparasitic C=10f
xc2    tap2 0 cparasitic C=10f
xc3    tap3 0 cparasitic C=10f
xc4    tap4 0 cparasitic C=10f
xc5    tap5 0 cparasitic C=10f

* ------------------------------------------------------------------------------
* Stop drivers
* ------------------------------------------------------------------------------

* Complementary stop sources through 50 ohm into equal kit inverters give RUN and
* RUN_B edges that start together. Two inv_16 in parallel stand for one leaf
* driver of the stop tree. The caps stand for the one absent cell of a nine-cell
* segment and about 45 um of strap.
vstp   stp    0 pwl(0 0 {tbase + toff} 0 {tbase + toff + 40p} {vdd})
vstn   stn    0 pwl(0 {vdd} {tbase + toff} {vdd} {tbase + toff + 40p} 0)
rstp   stp    stp_in 50
rstn   stn    stn_in 50
xsa    sa     stp_in vdd 0 sg13g2_inv_8
xsb    sb     stn_in vdd 0 sg13g2_inv_8
xrb1   run_b  sa     vdd 0 sg13g2_inv_16
xrb2   run_b  sa     vdd 0 sg13g2_inv_16
xrn1   run    sb     vdd 0 sg13g2_inv_16
xrn2   run    sb     vdd 0 sg13g2_inv_16
xhold  hold   run_b  vdd 0 sg13g2_buf_2
xsr    run    0 cparasitic C=22f
xsrb   run_b  0 cparasitic C=31f

.control
set num_threads=1
save v(p1) v(p3) v(p5) v(n1) v(n3) v(n5) v(run) i(vline)

* ------------------------------------------------------------------------------
* Running line
* ------------------------------------------------------------------------------

let vh = vsup / 2
tran 1p 4.2n 0 1p

* chain A (OUT_N rails) and chain B (OUT_P rails), four stages each, both edges
meas tran ta_r1 when v(n1)=$&vh rise=3
meas tran ta_r5 when v(n5)=$&vh rise=3
meas tran ta_f1 when v(n1)=$&vh fall=3
meas tran ta_f5 when v(n5)=$&vh fall=3
meas tran tb_r1 when v(p1)=$&vh rise=3
meas tran tb_r5 when v(p5)=$&vh rise=3
meas tran tb_f1 when v(p1)=$&vh fall=3
meas tran tb_f5 when v(p5)=$&vh fall=3
let da_r = ta_r5 - ta_r1
let da_f = ta_f5 - ta_f1
let db_r = tb_r5 - tb_r1
let db_f = tb_f5 - tb_f1
* a stage pair lands on the next period when a crossing count slips
if da_r < 0
  let da_r = da_r + 1n
end
if da_f < 0
  let da_f = da_f + 1n
end
if db_r < 0
  let db_r = db_r + 1n
end
if db_f < 0
  let db_f = db_f + 1n
end
let bin = (da_r + da_f + db_r + db_f) / 16 * 1e12
let skew = (da_r - da_f) / 4 * 1e12

meas tran i_line avg i(vline) from=2n to=4n
let cell_ua = -i_line / 8 * 1e6

* balance crossing of the tap under test and its differential slope
let diff = v(p3) - v(n3)
let slope = deriv(diff)
meas tran t_cross when diff=0 rise=3
meas tran slope_cross find slope at=$&t_cross
let t_mv = 1e-3 / slope_cross
set x_cross = "$&t_cross"
set x_mv = "$&t_mv"
set out_bin = "$&bin"
set out_skew = "$&skew"
set out_current = "$&cell_ua"
destroy all

* ------------------------------------------------------------------------------
* Balance point by bisection on the stop time
* ------------------------------------------------------------------------------

* The stop source leads the freeze at the cell by the driver delay, so the
* bracket sits before the crossing. Both ends must freeze to opposite states.
* Times go to ngspice variables with six digits, so the stop is a base time
* plus a small offset that keeps femtosecond resolution.
let t = $x_cross - 100p
set base = "$&t"
alterparam tbase = $base
set lo = -1.5e-10
set hi = 5e-11
let t = $x_cross + 0.9n
set t_end = "$&t"

alterparam toff = $lo
reset
tran 1p $t_end 0 1p
let dv = v(p3)[length(v(p3)) - 1] - v(n3)[length(v(n3)) - 1]
set side_lo = 0
if dv > 0
  set side_lo = 1
end
destroy all
alterparam toff = $hi
reset
tran 1p $t_end 0 1p
let dv = v(p3)[length(v(p3)) - 1] - v(n3)[length(v(n3)) - 1]
set side_hi = 0
if dv > 0
  set side_hi = 1
end
destroy all
if $side_lo = $side_hi
  echo "error: stop bracket does not hold the balance point"
  quit 1
end

set step = 0
while $step < 18
  let t = ($lo + $hi) / 2
  set mid = "$&t"
  alterparam toff = $mid
  reset
  tran 1p $t_end 0 1p
  let dv = v(p3)[length(v(p3)) - 1] - v(n3)[length(v(n3)) - 1]
  let side = 0
  if dv > 0
    let side = 1
  end
  if side = $side_lo
    set lo = $mid
  else
    set hi = $mid
  end
  destroy all
  let t = $step + 1
  set step = "$&t"
end

* the bracket must end well inside 1 mV of stop time
let t = ($hi - $lo) - $x_mv / 4
if t > 0
  echo "error: bisection did not converge"
  quit 1
end
let t = ($lo + $hi) / 2
set t_balance = "$&t"

* ------------------------------------------------------------------------------
* Regeneration from 1 mV either side
* ------------------------------------------------------------------------------

* 1 mV is converted to stop time with the running differential slope at the
* crossing. Resolved means the high rail above 90% and the low rail below 10%.
* The stopped current is the mean over the last 100 points, where every cell
* has resolved and draws through the pull-up on its low rail.
set worst = 0
set worst_stop = 0
foreach sense -1 1
  let t = $t_balance + $sense * $x_mv
  set t_try = "$&t"
  alterparam toff = $t_try
  reset
  tran 1p $t_end 0 1p
  let vh = vsup / 2
  let v_hi = 0.9 * vsup
  let v_lo = 0.1 * vsup
  let last = length(v(p3)) - 1
  let vp = v(p3)[last]
  let vn = v(n3)[last]
  meas tran t_run when v(run)=$&vh fall=last
  if vp > vn
    meas tran t_high when v(p3)=$&v_hi rise=last
    meas tran t_low when v(n3)=$&v_lo fall=last
    let low_end = vn
    let high_end = vp
  else
    meas tran t_high when v(n3)=$&v_hi rise=last
    meas tran t_low when v(p3)=$&v_lo fall=last
    let low_end = vp
    let high_end = vn
  end
  if (high_end < v_hi) | (low_end > v_lo)
    echo "error: tap not resolved within the run"
    quit 1
  end
  let t_done = t_high
  if t_low > t_high
    let t_done = t_low
  end
  let r = (t_done - t_run) * 1e12
  if r > $worst
    set worst = "$&r"
  end
  let n_end = length(i(vline)) - 1
  let i_tail = i(vline)[n_end - 100, n_end]
  let i_stop = -mean(i_tail) / 8 * 1e6
  if i_stop > $worst_stop
    set worst_stop = "$&i_stop"
  end
  destroy all
end

let t = $worst_stop
if t <= 0
  echo "error: no stopped current"
  quit 1
end

echo "bin_ps = $out_bin"
echo "edge_skew_ps = $out_skew"
echo "cell_current_ua = $out_current"
echo "resolve_ps = $worst"
echo "stopped_current_ua = $worst_stop"
.endc
.end
