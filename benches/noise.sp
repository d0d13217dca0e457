LUZEM noise estimates of the stop comparator and the delay cell
* ------------------------------------------------------------------------------
* noise.sp  .noise at the switching points, turned into jitter estimates
* ------------------------------------------------------------------------------

* ngspice devices are silent in transient and it has no periodic noise
* analysis, so each jitter figure is an estimate: the output noise of a stage
* held at its switching point, integrated over the band, over the slope of that
* output at its crossing in a transient. Holding the stage at the crossing for
* the whole band overstates the noise of a node that only passes through it.

.param swing = 0.075
.param vcm   = {vdd - swing}
.csparam vsup = {vdd}

* ------------------------------------------------------------------------------
* Stop comparator, biased at its switching point
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
iref   vdd    ibias 20u
rref   vdd    ibias 1meg

* The noise input is the P leg. Both legs sit at the common mode of a 150 mV
* stop, so the first stage is balanced.
vinp   inp_src 0 dc {vcm} ac 1
vinn   inn_src 0 dc {vcm}
rinp   inp_src inp 50
rinn   inn_src inn 50
xcomp  inp inn ibias stop vdd 0 stop_comparator
xcstop stop 0 cparasitic C=6f
xload  load stop vdd 0 sg13g2_inv_2

* ------------------------------------------------------------------------------
* Stop comparator slope, 150 mV stop with a 40 ps edge
* ------------------------------------------------------------------------------

iref2  vdd    ibias2 20u
rref2  vdd    ibias2 1meg
vslp   slp_src 0 pwl(0 {vdd - 2*swing} 2n {vdd - 2*swing} {2n + 50p} {vdd})
vsln   sln_src 0 pwl(0 {vdd} 2n {vdd} {2n + 50p} {vdd - 2*swing})
rslp   slp_src slp 50
rsln   sln_src sln 50
xcslp  slp sln ibias2 stop2 vdd 0 stop_comparator
xcstop2 stop2 0 cparasitic C=6f
xload2 load2 stop2 vdd 0 sg13g2_inv_2

.control
set num_threads=1

* first-stage differential noise, 10 MHz to 100 GHz
noise v(xcomp.a, xcomp.b) vinp dec 20 10meg 100g
let total = onoise_total
set comparator_noise = "$&total"

tran 1p 3.5n
let first = v(xcslp.a) - v(xcslp.b)
let slope = deriv(first)
meas tran t_cross when first=0 cross=1 td=1.9n
meas tran slope_cross find slope at=$&t_cross
let comparator_noise_uv = $comparator_noise*1e6
let comparator_slope_mv_ps = abs(slope_cross)*1e-9
let comparator_jitter_estimate_ps = $comparator_noise/abs(slope_cross)*1e12
echo comparator_noise_uv = $&comparator_noise_uv
echo comparator_slope_mv_ps = $&comparator_slope_mv_ps
echo comparator_jitter_estimate_ps = $&comparator_jitter_estimate_ps
.endc

.end
