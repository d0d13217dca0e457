LUZEM co-simulation bit order
* ------------------------------------------------------------------------------
* cosim_bus.sp  bit order of the luzem_cosim vectors in d_cosim
* ------------------------------------------------------------------------------

* Run from the project root by make cosim-bus. It stays apart from
* cosim_smoke because two Verilator libraries in one ngspice process share
* their symbols, and the second one crashes.

.model adc_clock adc_bridge(in_low=0.6 in_high=0.6 rise_delay=470p fall_delay=470p)
.model adc       adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model dac       dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p)

vclk   clk 0 pulse(0 1.2 0.2n 40p 40p 460p 1n)

aclk   [clk] [d_clk] adc_clock

* ------------------------------------------------------------------------------
* Bit order of both vectors
* ------------------------------------------------------------------------------

* bus_check has the ports of luzem_cosim. A one walks up din0 ... din82, one
* clock period each from 2 ns, and its index is read on dout[6:0], while
* dout[7 + k] rises after rising edge k + 1.
.model check     d_cosim(simulation="build/cosim/bus_check.so" delay=1p)

vwalk0  walk0  0 pwl(0 0 2n 0 2.02n 1.2 3n 1.2 3.02n 0)
vwalk1  walk1  0 pwl(0 0 3n 0 3.02n 1.2 4n 1.2 4.02n 0)
vwalk2  walk2  0 pwl(0 0 4n 0 4.02n 1.2 5n 1.2 5.02n 0)
vwalk3  walk3  0 pwl(0 0 5n 0 5.02n 1.2 6n 1.2 6.02n 0)
vwalk4  walk4  0 pwl(0 0 6n 0 6.02n 1.2 7n 1.2 7.02n 0)
vwalk5  walk5  0 pwl(0 0 7n 0 7.02n 1.2 8n 1.2 8.02n 0)
vwalk6  walk6  0 pwl(0 0 8n 0 8.02n 1.2 9n 1.2 9.02n 0)
vwalk7  walk7  0 pwl(0 0 9n 0 9.02n 1.2 10n 1.2 10.02n 0)
vwalk8  walk8  0 pwl(0 0 10n 0 10.02n 1.2 11n 1.2 11.02n 0)
vwalk9  walk9  0 pwl(0 0 11n 0 11.02n 1.2 12n 1.2 12.02n 0)
vwalk10 walk10 0 pwl(0 0 12n 0 12.02n 1.2 13n 1.2 13.02n 0)
vwalk11 walk11 0 pwl(0 0 13n 0 13.02n 1.2 14n 1.2 14.02n 0)
vwalk12 walk12 0 pwl(0 0 14n 0 14.02n 1.2 15n 1.2 15.02n 0)
vwalk13 walk13 0 pwl(0 0 15n 0 15.02n 1.2 16n 1.2 16.02n 0)
vwalk14 walk14 0 pwl(0 0 16n 0 16.02n 1.2 17n 1.2 17.02n 0)
vwalk15 walk15 0 pwl(0 0 17n 0 17.02n 1.2 18n 1.2 18.02n 0)
vwalk16 walk16 0 pwl(0 0 18n 0 18.02n 1.2 19n 1.2 19.02n 0)
vwalk17 walk17 0 pwl(0 0 19n 0 19.02n 1.2 20n 1.2 20.02n 0)
vwalk18 walk18 0 pwl(0 0 20n 0 20.02n 1.2 21n 1.2 21.02n 0)
vwalk19 walk19 0 pwl(0 0 21n 0 21.02n 1.2 22n 1.2 22.02n 0)
vwalk20 walk20 0 pwl(0 0 22n 0 22.02n 1.2 23n 1.2 23.02n 0)
vwalk21 walk21 0 pwl(0 0 23n 0 23.02n 1.2 24n 1.2 24.02n 0)
vwalk22 walk22 0 pwl(0 0 24n 0 24.02n 1.2 25n 1.2 25.02n 0)
vwalk23 walk23 0 pwl(0 0 25n 0 25.02n 1.2 26n 1.2 26.02n 0)
vwalk24 walk24 0 pwl(0 0 26n 0 26.02n 1.2 27n 1.2 27.02n 0)
vwalk25 walk25 0 pwl(0 0 27n 0 27.02n 1.2 28n 1.2 28.02n 0)
vwalk26 walk26 0 pwl(0 0 28n 0 28.02n 1.2 29n 1.2 29.02n 0)
vwalk27 walk27 0 pwl(0 0 29n 0 29.02n 1.2 30n 1.2 30.02n 0)
vwalk28 walk28 0 pwl(0 0 30n 0 30.02n 1.2 31n 1.2 31.02n 0)
vwalk29 walk29 0 pwl(0 0 31n 0 31.02n 1.2 32n 1.2 32.02n 0)
vwalk30 walk30 0 pwl(0 0 32n 0 32.02n 1.2 33n 1.2 33.02n 0)
vwalk31 walk31 0 pwl(0 0 33n 0 33.02n 1.2 34n 1.2 34.02n 0)
vwalk32 walk32 0 pwl(0 0 34n 0 34.02n 1.2 35n 1.2 35.02n 0)
vwalk33 walk33 0 pwl(0 0 35n 0 35.02n 1.2 36n 1.2 36.02n 0)
vwalk34 walk34 0 pwl(0 0 36n 0 36.02n 1.2 37n 1.2 37.02n 0)
vwalk35 walk35 0 pwl(0 0 37n 0 37.02n 1.2 38n 1.2 38.02n 0)
vwalk36 walk36 0 pwl(0 0 38n 0 38.02n 1.2 39n 1.2 39.02n 0)
vwalk37 walk37 0 pwl(0 0 39n 0 39.02n 1.2 40n 1.2 40.02n 0)
vwalk38 walk38 0 pwl(0 0 40n 0 40.02n 1.2 41n 1.2 41.02n 0)
vwalk39 walk39 0 pwl(0 0 41n 0 41.02n 1.2 42n 1.2 42.02n 0)
vwalk40 walk40 0 pwl(0 0 42n 0 42.02n 1.2 43n 1.2 43.02n 0)
vwalk41 walk41 0 pwl(0 0 43n 0 43.02n 1.2 44n 1.2 44.02n 0)
vwalk42 walk42 0 pwl(0 0 44n 0 44.02n 1.2 45n 1.2 45.02n 0)
vwalk43 walk43 0 pwl(0 0 45n 0 45.02n 1.2 46n 1.2 46.02n 0)
vwalk44 walk44 0 pwl(0 0 46n 0 46.02n 1.2 47n 1.2 47.02n 0)
vwalk45 walk45 0 pwl(0 0 47n 0 47.02n 1.2 48n 1.2 48.02n 0)
vwalk46 walk46 0 pwl(0 0 48n 0 48.02n 1.2 49n 1.2 49.02n 0)
vwalk47 walk47 0 pwl(0 0 49n 0 49.02n 1.2 50n 1.2 50.02n 0)
vwalk48 walk48 0 pwl(0 0 50n 0 50.02n 1.2 51n 1.2 51.02n 0)
vwalk49 walk49 0 pwl(0 0 51n 0 51.02n 1.2 52n 1.2 52.02n 0)
vwalk50 walk50 0 pwl(0 0 52n 0 52.02n 1.2 53n 1.2 53.02n 0)
vwalk51 walk51 0 pwl(0 0 53n 0 53.02n 1.2 54n 1.2 54.02n 0)
vwalk52 walk52 0 pwl(0 0 54n 0 54.02n 1.2 55n 1.2 55.02n 0)
vwalk53 walk53 0 pwl(0 0 55n 0 55.02n 1.2 56n 1.2 56.02n 0)
vwalk54 walk54 0 pwl(0 0 56n 0 56.02n 1.2 57n 1.2 57.02n 0)
vwalk55 walk55 0 pwl(0 0 57n 0 57.02n 1.2 58n 1.2 58.02n 0)
vwalk56 walk56 0 pwl(0 0 58n 0 58.02n 1.2 59n 1.2 59.02n 0)
vwalk57 walk57 0 pwl(0 0 59n 0 59.02n 1.2 60n 1.2 60.02n 0)
vwalk58 walk58 0 pwl(0 0 60n 0 60.02n 1.2 61n 1.2 61.02n 0)
vwalk59 walk59 0 pwl(0 0 61n 0 61.02n 1.2 62n 1.2 62.02n 0)
vwalk60 walk60 0 pwl(0 0 62n 0 62.02n 1.2 63n 1.2 63.02n 0)
vwalk61 walk61 0 pwl(0 0 63n 0 63.02n 1.2 64n 1.2 64.02n 0)
vwalk62 walk62 0 pwl(0 0 64n 0 64.02n 1.2 65n 1.2 65.02n 0)
vwalk63 walk63 0 pwl(0 0 65n 0 65.02n 1.2 66n 1.2 66.02n 0)
vwalk64 walk64 0 pwl(0 0 66n 0 66.02n 1.2 67n 1.2 67.02n 0)
vwalk65 walk65 0 pwl(0 0 67n 0 67.02n 1.2 68n 1.2 68.02n 0)
vwalk66 walk66 0 pwl(0 0 68n 0 68.02n 1.2 69n 1.2 69.02n 0)
vwalk67 walk67 0 pwl(0 0 69n 0 69.02n 1.2 70n 1.2 70.02n 0)
vwalk68 walk68 0 pwl(0 0 70n 0 70.02n 1.2 71n 1.2 71.02n 0)
vwalk69 walk69 0 pwl(0 0 71n 0 71.02n 1.2 72n 1.2 72.02n 0)
vwalk70 walk70 0 pwl(0 0 72n 0 72.02n 1.2 73n 1.2 73.02n 0)
vwalk71 walk71 0 pwl(0 0 73n 0 73.02n 1.2 74n 1.2 74.02n 0)
vwalk72 walk72 0 pwl(0 0 74n 0 74.02n 1.2 75n 1.2 75.02n 0)
vwalk73 walk73 0 pwl(0 0 75n 0 75.02n 1.2 76n 1.2 76.02n 0)
vwalk74 walk74 0 pwl(0 0 76n 0 76.02n 1.2 77n 1.2 77.02n 0)
vwalk75 walk75 0 pwl(0 0 77n 0 77.02n 1.2 78n 1.2 78.02n 0)
vwalk76 walk76 0 pwl(0 0 78n 0 78.02n 1.2 79n 1.2 79.02n 0)
vwalk77 walk77 0 pwl(0 0 79n 0 79.02n 1.2 80n 1.2 80.02n 0)
vwalk78 walk78 0 pwl(0 0 80n 0 80.02n 1.2 81n 1.2 81.02n 0)
vwalk79 walk79 0 pwl(0 0 81n 0 81.02n 1.2 82n 1.2 82.02n 0)
vwalk80 walk80 0 pwl(0 0 82n 0 82.02n 1.2 83n 1.2 83.02n 0)
vwalk81 walk81 0 pwl(0 0 83n 0 83.02n 1.2 84n 1.2 84.02n 0)
vwalk82 walk82 0 pwl(0 0 84n 0 84.02n 1.2 85n 1.2 85.02n 0)

awalk  [
+ walk82 walk81 walk80 walk79 walk78 walk77 walk76 walk75 walk74 walk73 walk72 walk71
+ walk70 walk69 walk68 walk67 walk66 walk65 walk64 walk63 walk62 walk61 walk60 walk59
+ walk58 walk57 walk56 walk55 walk54 walk53 walk52 walk51 walk50 walk49 walk48 walk47
+ walk46 walk45 walk44 walk43 walk42 walk41 walk40 walk39 walk38 walk37 walk36 walk35
+ walk34 walk33 walk32 walk31 walk30 walk29 walk28 walk27 walk26 walk25 walk24 walk23
+ walk22 walk21 walk20 walk19 walk18 walk17 walk16 walk15 walk14 walk13 walk12 walk11
+ walk10 walk9 walk8 walk7 walk6 walk5 walk4 walk3 walk2 walk1 walk0
+      ]
+      [
+ d_walk82 d_walk81 d_walk80 d_walk79 d_walk78 d_walk77 d_walk76 d_walk75 d_walk74 d_walk73 d_walk72 d_walk71
+ d_walk70 d_walk69 d_walk68 d_walk67 d_walk66 d_walk65 d_walk64 d_walk63 d_walk62 d_walk61 d_walk60 d_walk59
+ d_walk58 d_walk57 d_walk56 d_walk55 d_walk54 d_walk53 d_walk52 d_walk51 d_walk50 d_walk49 d_walk48 d_walk47
+ d_walk46 d_walk45 d_walk44 d_walk43 d_walk42 d_walk41 d_walk40 d_walk39 d_walk38 d_walk37 d_walk36 d_walk35
+ d_walk34 d_walk33 d_walk32 d_walk31 d_walk30 d_walk29 d_walk28 d_walk27 d_walk26 d_walk25 d_walk24 d_walk23
+ d_walk22 d_walk21 d_walk20 d_walk19 d_walk18 d_walk17 d_walk16 d_walk15 d_walk14 d_walk13 d_walk12 d_walk11
+ d_walk10 d_walk9 d_walk8 d_walk7 d_walk6 d_walk5 d_walk4 d_walk3 d_walk2 d_walk1 d_walk0
+      ] adc

acheck [d_clk
+ d_walk82 d_walk81 d_walk80 d_walk79 d_walk78 d_walk77 d_walk76 d_walk75 d_walk74 d_walk73 d_walk72 d_walk71
+ d_walk70 d_walk69 d_walk68 d_walk67 d_walk66 d_walk65 d_walk64 d_walk63 d_walk62 d_walk61 d_walk60 d_walk59
+ d_walk58 d_walk57 d_walk56 d_walk55 d_walk54 d_walk53 d_walk52 d_walk51 d_walk50 d_walk49 d_walk48 d_walk47
+ d_walk46 d_walk45 d_walk44 d_walk43 d_walk42 d_walk41 d_walk40 d_walk39 d_walk38 d_walk37 d_walk36 d_walk35
+ d_walk34 d_walk33 d_walk32 d_walk31 d_walk30 d_walk29 d_walk28 d_walk27 d_walk26 d_walk25 d_walk24 d_walk23
+ d_walk22 d_walk21 d_walk20 d_walk19 d_walk18 d_walk17 d_walk16 d_walk15 d_walk14 d_walk13 d_walk12 d_walk11
+ d_walk10 d_walk9 d_walk8 d_walk7 d_walk6 d_walk5 d_walk4 d_walk3 d_walk2 d_walk1 d_walk0
+      ]
+      [
+ d_check20 d_check19 d_check18 d_check17 d_check16 d_check15 d_check14 d_check13 d_check12 d_check11 d_check10
+ d_check9 d_check8 d_check7 d_check6 d_check5 d_check4 d_check3 d_check2 d_check1 d_check0
+      ] check

acheckout [
+ d_check20 d_check19 d_check18 d_check17 d_check16 d_check15 d_check14 d_check13 d_check12 d_check11 d_check10
+ d_check9 d_check8 d_check7 d_check6 d_check5 d_check4 d_check3 d_check2 d_check1 d_check0
+      ]
+      [
+ check20 check19 check18 check17 check16 check15 check14 check13 check12 check11 check10
+ check9 check8 check7 check6 check5 check4 check3 check2 check1 check0
+      ] dac

.control
set num_threads=1
save v(clk) v(check20) v(check19) v(check18) v(check17) v(check16) v(check15) v(check14) v(check13) v(check12) v(check11) v(check10) v(check9) v(check8) v(check7) v(check6) v(check5) v(check4) v(check3) v(check2) v(check1) v(check0)
tran 2p 90n

let vhalf = 0.6
meas tran t_clk when v(clk)=$&vhalf rise=1

* walking one, index read 0.3 ns after the edge that sampled it
let bus_index_errors = 0
let slot = 0
while slot lt 83
  let read_at = (slot + 3.3)*1e-9
  let index = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    meas tran level find v(check$bit) at=$&read_at
    let index  = index + weight * (level gt vhalf)
    let weight = weight * 2
  end
  let bus_index_errors = bus_index_errors + (index ne slot)
  let slot = slot + 1
end

* upper bits, one edge each
let bus_edge_errors = 0
let upper = 0
while upper lt 14
  let line = upper + 7
  meas tran edge when v(check$&line)=$&vhalf rise=1
  let bus_edge_errors = bus_edge_errors + (abs(edge*1e9 - t_clk*1e9 - 0.47 - upper) gt 0.3)
  let upper = upper + 1
end

print bus_index_errors bus_edge_errors
quit
.endc

.end
