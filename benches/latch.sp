LUZEM latch regeneration bench
* ------------------------------------------------------------------------------
* latch.sp  held tap 1 mV off balance, drawn slice
* ------------------------------------------------------------------------------


.param vbase = {vdd / 2}
.param tstop = 60n
.csparam vsup = {vdd}

* ------------------------------------------------------------------------------
* Supply and held input
* ------------------------------------------------------------------------------

vdd    vdd     0       {vdd}

* Each input is a base, set once, plus an offset that the searches set with
* alter from a vector, so that no level passes through a control variable.
vlevel base    0       {vbase}
vinp   inp_src base    0
vinn   inn_src base    0
rinp   inp_src clk_p   5k
rinn   inn_src clk_n   5k

* ------------------------------------------------------------------------------
* Stop path
* ------------------------------------------------------------------------------

venb   enb_src 0 pwl(0 0 0.1n 0 0.14n {vdd})
renb   enb_src enb_in 50
xenb   enable enb_in vdd 0 sg13g2_buf_1
vstp   stp_src 0 pwl(0 0 {tstop} 0 {tstop + 40p} {vdd})
rstp   stp_src stp_in 50
xstp   stop   stp_in vdd 0 sg13g2_buf_1
xtree  stop enable run8 run7 run6 run5 run4 run3 run2 run1 run0 run_b8 run_b7 run_b6 run_b5 run_b4
+      run_b3 run_b2 run_b1 run_b0 hold stopped vdd 0 stop_tree
xflst  stq stqn stopped 0 vdd vdd 0 sg13g2_dfrbp_1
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

* Taps 0 and 1 drive a flip-flop D input and about 20 um of route. The other
* taps carry the same load as a capacitor (1.5 fF of D pin from the kit Liberty
* plus 3 fF of route).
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

.option klu

.control
set num_threads=1
let vh        = vsup / 2
let v_hi      = 0.9 * vsup
let v_lo      = 0.1 * vsup
let t_settle  = 60e-9
let t_decide  = 63e-9
let t_held    = 64e-9
let bracket   = 60e-3
let worst     = 0
let pa        = 0
let pb        = 0
let pfa       = 0
let pfb       = 0
let na        = 0
let nb        = 0
let nfa       = 0
let nfb       = 0
let pside     = 0
let nside     = 0
let xp        = 0
let xn        = 0
let fp        = 0
let fn        = 0
let p_tap     = 0
let n_tap     = 0
let p_tap_old = 0
let n_tap_old = 0
let xp_old    = 0
let xn_old    = 0
let gain      = 0
let d_lo      = 0
let d_hi      = 0
let d_try     = 0
let d_first   = 0
let diff_lo   = 0
let diff_hi   = 0
let diff_first = 0
let slope     = 0
let step      = 0
let sense     = 0
let held      = 0
let drift     = 0
let offset    = 0
let held_low  = 0
let held_high = 0
let drift_max = 0

foreach cell 2
  let prev = $cell - 1
  set prev = "$&prev"
  let next = $cell + 1
  set next = "$&next"
  save v(base) v(xslice.p0) v(xslice.n0) v(xslice.p$prev) v(xslice.n$prev) v(xslice.p$cell) v(xslice.n$cell) v(xslice.p$next) v(xslice.n$next) v(xslice.sp$cell) v(xslice.sn$cell) v(run0)

* ------------------------------------------------------------------------------
* Held level of each tap node
* ------------------------------------------------------------------------------

* CLK_N sets OUT_P and CLK_P sets OUT_N, each through its own chain of
* inverters, so both levels are searched in the same runs. Each tap node is
* held 80 mV below the level of the node before it, close to the switching
* level of its inverter, so that the next cell sits at its rail. With every
* cell of the slice near its switching level, the shared segment rails let
* the slice oscillate with a period of about 12 ns.

* Every run starts from zero with uic, because the operating point of the line
* with its samplers fails at some corners. Near their switching level the
* inverters settle with time constants of several nanoseconds (their gain of
* about 20 multiplies the next gate's overlap), so each run holds the input for
* 60 ns before the stop, with steps of up to 100 ps. Steps of 300 and 500 ps
* stopped with "timestep too small".
  alter vinp dc = 0
  alter vinn dc = 0
  tran 100p $&t_settle 0 100p uic
  let last = length(time) - 1
  let const.p_tap_old = v(xslice.p0)[last] - v(base)[last]
  let const.n_tap_old = v(xslice.n0)[last] - v(base)[last]
  let const.xp = p_tap_old / 21
  let const.xn = n_tap_old / 21
  destroy all

* switching level of the first stage, from its gain between two runs
  alter vinn dc = xp
  alter vinp dc = xn
  tran 100p $&t_settle 0 100p uic
  let last = length(time) - 1
  let gain_p = (v(xslice.p0)[last] - v(base)[last] - p_tap_old) / xp
  let gain_n = (v(xslice.n0)[last] - v(base)[last] - n_tap_old) / xn
  let const.xp = p_tap_old / (1 - gain_p)
  let const.xn = n_tap_old / (1 - gain_n)
  echo "cell $cell: first stage gain $&gain_p and $&gain_n"
  destroy all
  let const.p_tap_old = 0
  let const.n_tap_old = 0

* False position with the Illinois rule, from a bracket about the first
* stage's switching level. The target lies about 0.1 mV above that level at
* slow_cold. A level at which the next cell has left its rail is taken as
* below the target, because the slice does not settle there.
  let const.pa = xp - 0.5e-3
  let const.pb = xp + 0.7e-3
  let const.pfa = 1
  let const.pfb = -1
  let const.pside = 0
  let const.na = xn - 0.5e-3
  let const.nb = xn + 0.7e-3
  let const.nfa = 1
  let const.nfb = -1
  let const.nside = 0
  let const.step = 0
  let const.fp = 1
  let const.fn = 1
  while (step lt 10) & ((abs(fp) gt 0.05) | (abs(fn) gt 0.05))
    let const.xp_old = xp
    let const.xn_old = xn
    let const.p_tap_old = p_tap
    let const.n_tap_old = n_tap
    let const.xp = pb - pfb * (pb - pa) / (pfb - pfa)
    let const.xn = nb - nfb * (nb - na) / (nfb - nfa)
    alter vinn dc = xp
    alter vinp dc = xn
    tran 100p $&t_settle 0 100p uic
    let last = length(time) - 1
    let const.p_tap = v(xslice.p$cell)[last]
    let const.n_tap = v(xslice.n$cell)[last]
    let const.fp = p_tap - v(xslice.p$prev)[last] + 0.08
    let const.fn = n_tap - v(xslice.n$prev)[last] + 0.08
    if v(xslice.p$next)[last] lt v_hi
      let const.fp = 0.5
    end
    if v(xslice.n$next)[last] lt v_hi
      let const.fn = 0.5
    end
    destroy all
    if fp gt 0
      let const.pa = xp
      let const.pfa = fp
      if pside eq 1
        let const.pfb = pfb / 2
      end
      let const.pside = 1
    else
      let const.pb = xp
      let const.pfb = fp
      if pside eq -1
        let const.pfa = pfa / 2
      end
      let const.pside = -1
    end
    if fn gt 0
      let const.na = xn
      let const.nfa = fn
      if nside eq 1
        let const.nfb = nfb / 2
      end
      let const.nside = 1
    else
      let const.nb = xn
      let const.nfb = fn
      if nside eq -1
        let const.nfa = nfa / 2
      end
      let const.nside = -1
    end
    echo "cell $cell, level step $&step: OUT_P $&p_tap V ($&fp), OUT_N $&n_tap V ($&fn)"
    let const.step = step + 1
  end
  if (abs(fp) gt 0.05) | (abs(fn) gt 0.05)
    echo "error: cell $cell tap level search did not converge"
    quit 1
  end
  echo "cell $cell: CLK_P held at base + $&xn V, CLK_N at base + $&xp V"

* held differential per volt of input differential, from the last two steps
  let const.gain = (abs((p_tap - p_tap_old) / (xp - xp_old)) + abs((n_tap - n_tap_old) / (xn - xn_old))) / 2

* ------------------------------------------------------------------------------
* Balance point by bisection on the held differential
* ------------------------------------------------------------------------------

* A positive differential raises CLK_P and lowers CLK_N, which raises OUT_P
* against OUT_N. The differential is taken 100 ps before RUN at the cell
* crosses half the supply. The decision is read from the restored outputs at
* the end of the run, 2.3 ns after RUN. Read 370 ps after RUN, with the outputs
* 0.2 mV apart, it was the wrong one for a tap 1 mV off the balance found that
* way (slow_cold).
  let const.d_lo = -bracket / gain
  let const.d_hi = bracket / gain
  let const.step = 0
  while step lt 12
    let const.d_try = (d_lo + d_hi) / 2
    alter vinp dc = xn + d_try / 2
    alter vinn dc = xp - d_try / 2
    tran 100p $&t_decide 0 100p uic
    meas tran t_run when v(run0)=$&vh fall=1 td=50n
    let diff = v(xslice.p$cell) - v(xslice.n$cell)
    let t_before = t_run - 100e-12
    meas tran diff_run find diff at=$&t_before
    let last = length(time) - 1
    let dv = v(xslice.sp$cell)[last] - v(xslice.sn$cell)[last]
    if step eq 8
      let const.d_first = d_try
      let const.diff_first = diff_run
    end
    if step eq 11
      let const.slope = (diff_run - diff_first) / (d_try - d_first)
    end
    if dv gt 0
      let const.d_hi = d_try
      let const.diff_hi = diff_run
    else
      let const.d_lo = d_try
      let const.diff_lo = diff_run
    end
    echo "cell $cell, balance step $&step: held $&diff_run V, outputs $&dv V apart"
    destroy all
    let const.step = step + 1
  end
  if (d_lo eq -bracket / gain) | (d_hi eq bracket / gain)
    echo "error: cell $cell balance outside the bracket"
    quit 1
  end
  let const.offset = (diff_lo + diff_hi) / 2

* ------------------------------------------------------------------------------
* Regeneration from 1 mV either side
* ------------------------------------------------------------------------------

* These runs take steps of up to 50 ps, and their resolve time is not settled
* to 0.5 ps by the step. From the same inputs at slow_cold the two signs gave
* 1936 and 2184 ps with 50 ps steps, 2007 and 2127 ps with 20 ps and 2045 and
* 2105 ps with 10 ps (slow_hot: 2209 and 2340 ps with 50 ps, 2208 and 2339 ps
* with 20 ps, the signs swapped).
* The held differential is not linear in the input one across the bracket, so
* the slope comes from bisection steps 8 and 11. A run that lands on the
* wrong side, misses 1 mV by more than 0.2 mV or whose tap moved by more than
* 2 mV in the nanosecond before RUN (0.2 mV in the last 100 ps) gives no
* figure. The tap is still settling at 1.2 mV/ns at slow_cold.
  foreach sense -1 1
    let const.d_try = (d_lo + d_hi) / 2 + $sense * 1e-3 / slope
    alter vinp dc = xn + d_try / 2
    alter vinn dc = xp - d_try / 2
    echo "cell $cell, $sense mV: input differential $&d_try V"
    tran 100p $&t_held 0 50p uic
    meas tran t_run when v(run0)=$&vh fall=1 td=50n
    let diff = v(xslice.p$cell) - v(xslice.n$cell)
    let t_before = t_run - 100e-12
    let t_early = t_run - 1.1e-9
    meas tran diff_run find diff at=$&t_before
    meas tran diff_early find diff at=$&t_early
    let const.held = diff_run - offset
    let const.drift = diff_run - diff_early
    let last = length(time) - 1
    let vp = v(xslice.sp$cell)[last]
    let vn = v(xslice.sn$cell)[last]
    if (vp gt vn) ne ($sense gt 0)
      echo "error: cell $cell at $sense mV resolved to the other side of the balance point"
      quit 1
    end
    if (abs(held * $sense - 1e-3) gt 0.2e-3) | (abs(drift) gt 2e-3)
      echo "error: cell $cell tap not held at 1 mV (held $&held V, drift $&drift V over 1 ns)"
      quit 1
    end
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
    let held_mv = held * 1e3
    let offset_mv = offset * 1e3
    let drift_mv = drift * 1e3
    echo "cell $cell, $sense mV: held $&held_mv mV about an offset of $&offset_mv mV (moved $&drift_mv mV in the last ns), resolved $&r ps after RUN"
    if r gt worst
      let const.worst = r
    end
    if abs(drift_mv) gt drift_max
      let const.drift_max = abs(drift_mv)
    end
    if $sense lt 0
      let const.held_low = held_mv
    else
      let const.held_high = held_mv
    end
    destroy all
  end
end

let offset_mv = offset * 1e3
echo "offset_mv = $&offset_mv"
echo "held_low_mv = $&held_low"
echo "held_high_mv = $&held_high"
echo "tap_drift_mv_per_ns = $&drift_max"
echo "resolve_ps = $&worst"
.endc
.end
