LUZEM latch regeneration bench
* ------------------------------------------------------------------------------
* latch.sp  tap regeneration from 1 mV off balance, drawn slice
* ------------------------------------------------------------------------------


.param period = 1n
.param tbase  = 2n
.param toff   = 0
.csparam vsup     = {vdd}
.csparam t_source = {tbase + toff}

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

* ENABLE is low at the operating point, which clears the stop latch. The stop
* time is a base, set once, plus an offset that carries the bisection, because
* a time passed through a control variable keeps only six digits.
venb   enb_src 0 pwl(0 0 0.1n 0 0.14n {vdd})
renb   enb_src enb_in 50
xenb   enable enb_in vdd 0 sg13g2_buf_1
vstp   stp_src 0 pwl(0 0 {tbase + toff} 0 {tbase + toff + 40p} {vdd})
rstp   stp_src stp_in 50
xstp   stop   stp_in vdd 0 sg13g2_buf_1
xtree  stop enable run8 run7 run6 run5 run4 run3 run2 run1 run0 run_b8 run_b7 run_b6 run_b5 run_b4
+      run_b3 run_b2 run_b1 run_b0 hold stopped vdd 0 stop_tree
xflst  stq stqn 0 stopped vdd vdd 0 sg13g2_dfrbp_1
xrst   stopped 0 cparasitic C=10f

* ------------------------------------------------------------------------------
* Slice of the drawn line
* ------------------------------------------------------------------------------

* The extracted slice holds the two lead dummies and taps 0 to 8 on the RUN0
* leaf. The other eight leaves carry the gate and strap load of their cells
* (15.7 fF of RUN and 7.5 fF of RUN_B gate a cell, 8 fF of strap), and one
* more tapped cell loads leaf 0 in place of its ninth cell.
xslice clk_p clk_n run0 run_b0 hold tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 vdd 0 tdc_slice
xwclkp clk_p  0 cparasitic C=4f
xwclkn clk_n  0 cparasitic C=4f
xlr0   run0   0 cparasitic C=16f
xlb0   run_b0 0 cparasitic C=8f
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
* HOLD reaches the other 126 tap buffer gates over its route
xlhold hold   0 cparasitic C=156f

* ------------------------------------------------------------------------------
* Tap loads
* ------------------------------------------------------------------------------

* Taps 0 and 1 are under test and drive a flip-flop D input and about 20 um of
* route. The other taps carry the same load as a capacitor (1.5 fF of D pin
* from the kit Liberty plus 3 fF of route).
xff0   q0   qn0   0 tap0   vdd vdd 0 sg13g2_dfrbp_1
xrt0   tap0   0 cparasitic C=3f
xff1   q1   qn1   0 tap1   vdd vdd 0 sg13g2_dfrbp_1
xrt1   tap1   0 cparasitic C=3f
xrt2   tap2   0 cparasitic C=4.5f
xrt3   tap3   0 cparasitic C=4.5f
xrt4   tap4   0 cparasitic C=4.5f
xrt5   tap5   0 cparasitic C=4.5f
xrt6   tap6   0 cparasitic C=4.5f
xrt7   tap7   0 cparasitic C=4.5f
xrt8   tap8   0 cparasitic C=4.5f

* The KLU solver gave the same log, line for line, as the default one on the
* slice at slow_cold (resolve 1444.19 ps), in 1030 s of CPU in the work tree.
.option klu

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Running line
* ------------------------------------------------------------------------------

* Every run starts from zero with uic, because the operating point of the line
* with its samplers fails at some corners (timestep too small). The clock and
* ENABLE low settle every node within the first nanosecond.
* Tap 0 (cell 2, even) and tap 1 (cell 3, odd) are measured on the second clock
* edge, so both differential senses are covered at one stop. The stop in this
* run comes after that edge and gives the delay from the stop source to RUN0,
* which includes the kit buffer in front of the tree.
save v(xslice.p2) v(xslice.n2) v(xslice.p3) v(xslice.n3) v(run0)
tran 1p 3.6n 0 2p uic
let vh = vsup / 2
meas tran t_run when v(run0)=$&vh fall=1
let delay = t_run - t_source
set x_delay = "$&delay"
let diff2 = v(xslice.p2) - v(xslice.n2)
let diff3 = v(xslice.p3) - v(xslice.n3)
let slope2 = deriv(diff2)
let slope3 = deriv(diff3)
meas tran t_cross2 when diff2=0 rise=2
meas tran t_cross3 when diff3=0 fall=2
meas tran s_cross2 find slope2 at=$&t_cross2
meas tran s_cross3 find slope3 at=$&t_cross3
meas tran v_cross2 find v(xslice.p2) at=$&t_cross2
meas tran v_cross3 find v(xslice.p3) at=$&t_cross3
if (t_cross2 gt t_source) | (t_cross3 gt t_source)
  echo "error: the measured clock edge comes after the stop"
  quit 1
end
set x_cross2 = "$&t_cross2"
set x_cross3 = "$&t_cross3"
let t_mv2 = 1e-3 / abs(s_cross2)
let t_mv3 = 1e-3 / abs(s_cross3)
set x_mv2 = "$&t_mv2"
set x_mv3 = "$&t_mv3"
echo "stop to RUN0 $&delay s, tap 0 common mode $&v_cross2 V, tap 1 common mode $&v_cross3 V"
destroy all

set worst = 0
foreach cell 2 3

* ------------------------------------------------------------------------------
* Balance point by bisection on the stop time
* ------------------------------------------------------------------------------

* The stop that lands the RUN0 edge on the crossing is the base. The cell keeps
* switching for a while after RUN0 falls, so the bracket reaches from 120 ps
* before to 60 ps after the base. A stop before the balance point leaves the
* rail that was falling low, so the bracket ends are known from the slope.
  if $cell = 2
    set t_cross = $x_cross2
    set t_mv = $x_mv2
    set side_lo = 0
  else
    set t_cross = $x_cross3
    set t_mv = $x_mv3
    set side_lo = 1
  end
  let t = $t_cross - $x_delay
  set base = "$&t"
  alterparam tbase = $base
  let t = $t_cross + 0.6n
  set t_decide = "$&t"
  let t = $t_cross + 2.5n
  set t_end = "$&t"
  save v(xslice.sp$cell) v(xslice.sn$cell) v(run0)
  set lo = -1.2e-10
  set hi = 6e-11
  set step = 0
  let width = $hi - $lo
  while (width gt $t_mv / 4) & ($step lt 18)
    let t = ($lo + $hi) / 2
    set mid = "$&t"
    alterparam toff = $mid
    reset
    tran 1p $t_decide 0 2p uic
    let last = length(time) - 1
    let dv = v(xslice.sp$cell)[last] - v(xslice.sn$cell)[last]
    let side = 0
    if dv gt 0
      let side = 1
    end
    echo "cell $cell, offset $mid s: side $&side"
    if side = $side_lo
      set lo = $mid
    else
      set hi = $mid
    end
    destroy all
    let width = $hi - $lo
    let t = $step + 1
    set step = "$&t"
  end
  if width gt $t_mv / 4
    echo "error: bisection did not converge on cell $cell"
    quit 1
  end
  let t = ($lo + $hi) / 2
  set t_balance = "$&t"

* ------------------------------------------------------------------------------
* Regeneration from 1 mV either side
* ------------------------------------------------------------------------------

* At slow_cold 1 mV is about 26 fs of stop time, close to the run-to-run
* spread of the integration, so a run may land on the other side of the
* balance point. That is printed, and its resolve time still counts.
  foreach sense -1 1
    let t = $t_balance + $sense * $t_mv
    set t_try = "$&t"
    alterparam toff = $t_try
    reset
    tran 1p $t_end 0 2p uic
    let vh = vsup / 2
    let v_hi = 0.9 * vsup
    let v_lo = 0.1 * vsup
    let last = length(time) - 1
    let vp = v(xslice.sp$cell)[last]
    let vn = v(xslice.sn$cell)[last]
    let side = 0
    if vp gt vn
      let side = 1
    end
    let expected = $side_lo
    if $sense gt 0
      let expected = 1 - $side_lo
    end
    if side ne expected
      echo "note: cell $cell at $sense mV resolved to the other side, so the balance point is not held to 1 mV"
    end
    meas tran t_run when v(run0)=$&vh fall=1
    if vp gt vn
      let waiting = (v(xslice.sp$cell) lt v_hi) | (v(xslice.sn$cell) gt v_lo)
    else
      let waiting = (v(xslice.sn$cell) lt v_hi) | (v(xslice.sp$cell) gt v_lo)
    end
    if waiting[last] gt 0
      echo "error: cell $cell at $sense mV not resolved by the end of the run"
      quit 1
    end
    let r = (vecmax(waiting * time) - t_run) * 1e12
    echo "cell $cell, $sense mV: resolved $&r ps after RUN0, $step bisection steps"
    if r gt $worst
      set worst = "$&r"
    end
    destroy all
  end
end

echo "resolve_ps = $worst"
.endc
.end
