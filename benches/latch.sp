LUZEM latch regeneration bench
* ------------------------------------------------------------------------------
* latch.sp  tap regeneration from 1 mV off balance
* ------------------------------------------------------------------------------

.include $ROOT/spice/tdc_line.sp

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
* Line
* ------------------------------------------------------------------------------

xline  clk_p clk_n run8 run7 run6 run5 run4 run3 run2 run1 run0 run_b8 run_b7 run_b6 run_b5
+      run_b4 run_b3 run_b2 run_b1 run_b0 hold tap71 tap70 tap69 tap68 tap67 tap66 tap65 tap64
+      tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50 tap49
+      tap48 tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35 tap34
+      tap33 tap32 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19
+      tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3
+      tap2 tap1 tap0 vdd 0 tdc_line

* ------------------------------------------------------------------------------
* Tap loads
* ------------------------------------------------------------------------------

* Taps 0 and 1 are under test and drive a flip-flop D input and about 20 um of
* route. The other taps carry the same load as a capacitor (1.5 fF of D pin
* from the kit Liberty plus 3 fF of route), which halves the run time and
* cannot reach the taps under test through the gated tap buffers.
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

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Running line
* ------------------------------------------------------------------------------

* Tap 0 (cell 2, even) and tap 1 (cell 3, odd) are measured on the second clock
* edge, so both differential senses are covered at one stop. The stop in this
* run comes after that edge and gives the delay from the stop source to RUN0,
* which includes the kit buffer in front of the tree.
save v(xline.p2) v(xline.n2) v(xline.p3) v(xline.n3) v(run0)
tran 1p 2.7n 0 2p
let vh = vsup / 2
meas tran t_run when v(run0)=$&vh fall=1
let delay = t_run - t_source
set x_delay = "$&delay"
let diff2 = v(xline.p2) - v(xline.n2)
let diff3 = v(xline.p3) - v(xline.n3)
let slope2 = deriv(diff2)
let slope3 = deriv(diff3)
meas tran t_cross2 when diff2=0 rise=2
meas tran t_cross3 when diff3=0 fall=2
meas tran s_cross2 find slope2 at=$&t_cross2
meas tran s_cross3 find slope3 at=$&t_cross3
meas tran v_cross2 find v(xline.p2) at=$&t_cross2
meas tran v_cross3 find v(xline.p3) at=$&t_cross3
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
  let t = $t_cross + 1.2n
  set t_end = "$&t"
  save v(xline.p$cell) v(xline.n$cell) v(run0)
  set lo = -1.2e-10
  set hi = 6e-11
  set step = 0
  let width = $hi - $lo
  while (width gt $t_mv / 4) & ($step lt 18)
    let t = ($lo + $hi) / 2
    set mid = "$&t"
    alterparam toff = $mid
    reset
    tran 1p $t_decide 0 2p
    let last = length(time) - 1
    let dv = v(xline.p$cell)[last] - v(xline.n$cell)[last]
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

* Both runs must fall on their own side of the balance point, which also
* proves that the bracket held it.
  foreach sense -1 1
    let t = $t_balance + $sense * $t_mv
    set t_try = "$&t"
    alterparam toff = $t_try
    reset
    tran 1p $t_end 0 2p
    let vh = vsup / 2
    let v_hi = 0.9 * vsup
    let v_lo = 0.1 * vsup
    let last = length(time) - 1
    let vp = v(xline.p$cell)[last]
    let vn = v(xline.n$cell)[last]
    let side = 0
    if vp gt vn
      let side = 1
    end
    let expected = $side_lo
    if $sense gt 0
      let expected = 1 - $side_lo
    end
    if side ne expected
      echo "error: cell $cell at $sense mV resolved to the wrong side, no balance point"
      quit 1
    end
    meas tran t_run when v(run0)=$&vh fall=1
    if vp gt vn
      let waiting = (v(xline.p$cell) lt v_hi) | (v(xline.n$cell) gt v_lo)
    else
      let waiting = (v(xline.n$cell) lt v_hi) | (v(xline.p$cell) gt v_lo)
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
