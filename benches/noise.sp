LUZEM noise estimates of the stop comparator and the delay cell
* ------------------------------------------------------------------------------
* noise.sp  .noise at the switching points, turned into jitter estimates
* ------------------------------------------------------------------------------

* The delay cell is no longer a listed cell (the drawn line is), so its
* schematic netlist, with its wire estimates, is included here.
.include $ROOT/build/xschem/delay_cell.spice
.include $ROOT/build/xschem/segment_gate.spice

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
* stop, so the first stage, the second and the mirror are balanced.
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

* ------------------------------------------------------------------------------
* Delay cell, held at its switching point while running
* ------------------------------------------------------------------------------

* Cell 1 has its IN_P tied to its own OUT_N through 1 Gohm with 1 nF to
* ground, which holds both at the switching point of that inverter and is open
* above a hertz; IN_N sits at the same voltage through a copy of that bias.
* Cell 2 is the next cell, as load. RUN is high and RUN_B low, from the
* segment gate as in the line. The noise input is a 1 V AC source in series
* with IN_P, used only to name the analysis.
vrun   run  0 {vdd}
vrunb  runb 0 0
xseg   vh vl run runb vdd 0 segment_gate
xc1    inp_c inn_c outp_c outn_c run runb vdd 0 sp1 sn1 vh vl delay_cell
xc2    outn_c outp_c op2 on2 run runb vdd 0 sp2 sn2 vh vl delay_cell
rfb    outn_c fb 1g
cfb    fb 0 1n
vnin   inp_c fb dc 0 ac 1
ebias  inn_c 0 fb 0 1

* slope of the same output in a running line of three cells, 40 ps clock edge
* through a kit inverter
vedge  e_src 0 pwl(0 0 1n 0 {1n + 40p} {vdd})
xei    e_n e_src vdd 0 sg13g2_inv_4
xep    e_p e_n vdd 0 sg13g2_inv_4
xt1    e_p e_n tp1 tn1 run runb vdd 0 tsp1 tsn1 vh2 vl2 delay_cell
xt2    tn1 tp1 tp2 tn2 run runb vdd 0 tsp2 tsn2 vh2 vl2 delay_cell
xt3    tn2 tp2 tp3 tn3 run runb vdd 0 tsp3 tsn3 vh2 vl2 delay_cell
xseg2  vh2 vl2 run runb vdd 0 segment_gate

.control
set num_threads=1

* first-stage differential noise, 10 MHz to 100 GHz
noise v(xcomp.a, xcomp.b) vinp dec 20 10meg 100g
let total = onoise_total
set comparator_noise = "$&total"
destroy all

* Second stage and mirror output, each balanced with the first. Each figure
* holds the noise of the stages before it, amplified as the edge is. The
* inverters after the mirror are not biased at their switching points here: the
* gain of the whole chain at DC puts volts of noise on its output, far from what
* an edge passing in tens of picoseconds sees.
op
let mirror_dc = v(xcomp.f)
set mirror_v = "$&mirror_dc"
destroy all
noise v(xcomp.c, xcomp.d) vinp dec 20 10meg 100g
let total = onoise_total
set second_noise = "$&total"
destroy all
noise v(xcomp.f) vinp dec 20 10meg 100g
let total = onoise_total
set mirror_noise = "$&total"
destroy all

tran 1p 3.5n
let first = v(xcslp.a) - v(xcslp.b)
let slope = deriv(first)
meas tran t_cross when first=0 cross=1 td=1.9n
meas tran slope_cross find slope at=$&t_cross
let comparator_noise_uv = $comparator_noise*1e6
let comparator_slope_mv_ps = abs(slope_cross)*1e-9
let comparator_first_stage_jitter_estimate_ps = $comparator_noise/abs(slope_cross)*1e12
let second = v(xcslp.c) - v(xcslp.d)
let second_slope = deriv(second)
meas tran t_second when second=0 cross=1 td=1.9n
meas tran slope_second find second_slope at=$&t_second
meas tran t_mirror when v(xcslp.f)=$mirror_v cross=1 td=1.9n
let mirror_slope = deriv(v(xcslp.f))
meas tran slope_mirror find mirror_slope at=$&t_mirror
let comparator_second_stage_jitter_estimate_ps = $second_noise/abs(slope_second)*1e12
let comparator_jitter_estimate_ps = $mirror_noise/abs(slope_mirror)*1e12
echo comparator_noise_uv = $&comparator_noise_uv
echo comparator_slope_mv_ps = $&comparator_slope_mv_ps
echo comparator_first_stage_jitter_estimate_ps = $&comparator_first_stage_jitter_estimate_ps
echo comparator_second_stage_jitter_estimate_ps = $&comparator_second_stage_jitter_estimate_ps
echo comparator_jitter_estimate_ps = $&comparator_jitter_estimate_ps
destroy all

* delay cell output noise at its switching point, 10 MHz to 100 GHz
op
let vm = v(outn_c)
echo cell_switching_point_v = $&vm
set vm = "$&vm"
noise v(outn_c) vnin dec 20 10meg 100g
let total = onoise_total
set cell_noise = "$&total"
destroy all

* slope of the middle cell's output at the switching point, rising and falling
tran 0.5p 2n 0 0.5p uic
meas tran t_fall when v(tp2)=$vm fall=1 td=1n
meas tran t_rise when v(tn2)=$vm rise=1 td=1n
let slope_fall = deriv(v(tp2))
let slope_rise = deriv(v(tn2))
meas tran s_fall find slope_fall at=$&t_fall
meas tran s_rise find slope_rise at=$&t_rise
let slope = (abs(s_fall) + abs(s_rise))/2
let cell_noise_uv = $cell_noise*1e6
let cell_slope_mv_ps = slope*1e-9
let cell_jitter_estimate_ps = $cell_noise/slope*1e12
* An edge that has passed k cells carries the jitter of k stages, taken as
* independent, so a stop one clock period (T/t_bin cells) after the edge
* entered the line sees sqrt(T/t_bin) times the stage figure.
echo cell_noise_uv = $&cell_noise_uv
echo cell_slope_mv_ps = $&cell_slope_mv_ps
echo cell_jitter_estimate_ps = $&cell_jitter_estimate_ps
.endc

.end
