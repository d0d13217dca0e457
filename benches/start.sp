LUZEM start converter bench
* ------------------------------------------------------------------------------
* start.sp  start converter skew and supply current
* ------------------------------------------------------------------------------


.param period = 1n

* ------------------------------------------------------------------------------
* Supplies and clock source
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vconv  vconv  0 {vdd}
vclk   src    0 pulse(0 {vdd} 0.2n 40p 40p {period/2 - 40p} {period})
rclk   src    clk_in 50
xbuf   clk    clk_in vdd 0 sg13g2_buf_8

* ------------------------------------------------------------------------------
* Converter and its load
* ------------------------------------------------------------------------------

xdut   clk    clk_p  clk_n vconv 0 start_converter

* Each output carries the route of the core (4 fF) and the first lead dummy of
* the drawn line. The extracted slice (both lead dummies and taps 0 to 8) stands
* for the head of the line, with its leaf held running by kit cells and its tap
* buffers gated off.
xrp    clk_p  0 cparasitic C=4f
xrn    clk_n  0 cparasitic C=4f
xslice clk_p clk_n run0 run_b0 hold tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 vdd 0 tdc_slice
xrun   run0   vdd  vdd 0 sg13g2_buf_8
xrunb  run_b0 0    vdd 0 sg13g2_buf_8
xhold  hold   0    vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(vconv) v(clk) v(clk_p) v(clk_n) i(vconv)
tran 1p 6n

* crossings, fourth period onwards
let vhalf = v(vconv)[0]/2
meas tran t_clk_rise when v(clk)=$&vhalf rise=4
meas tran t_p_rise   when v(clk_p)=$&vhalf rise=4
meas tran t_n_fall   when v(clk_n)=$&vhalf fall=4
meas tran t_p_fall   when v(clk_p)=$&vhalf fall=4
meas tran t_n_rise   when v(clk_n)=$&vhalf rise=4
meas tran i_avg      avg i(vconv) from=3.2n to=5.2n

* A missing crossing leaves its vector undefined, so the lines below fail the run.
let skew_rise_ps = (t_p_rise - t_n_fall)*1e12
let skew_fall_ps = (t_p_fall - t_n_rise)*1e12
let skew_ps      = (abs(skew_rise_ps) + abs(skew_fall_ps) + abs(abs(skew_rise_ps) - abs(skew_fall_ps)))/2
let delay_ps     = (t_p_rise - t_clk_rise)*1e12
let idd_ma       = -i_avg*1e3
print skew_rise_ps skew_fall_ps skew_ps delay_ps idd_ma
quit
.endc

.end
