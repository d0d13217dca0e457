LUZEM stop comparator walk bench
* ------------------------------------------------------------------------------
* comparator.sp  stop comparator walk into the stop tree
* ------------------------------------------------------------------------------


* ------------------------------------------------------------------------------
* Supplies, bias and sources
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vcomp  vcomp  0 {vdd}

* 20 uA reference with a 1 Mohm output resistance
iref   vcomp  ibias 20u
rref   vcomp  ibias 1meg

* CML stop legs, 40 ps 10 to 90% edges through 50 ohm, one stop per 3 ns slot.
* Amplitudes in order: 150, 400, 200, 300, 250, 400, 150 mV differential.
* Each slot drops the input at the new amplitude, clears the latch with
* ENABLE low, arms it and then raises the input.
vstp   stp_src 0 pwl(
+ 0 {vdd-0.075} 3.2n {vdd-0.075} 3.25n {vdd} 4n {vdd} 4.05n {vdd-0.2} 6.2n {vdd-0.2}
+ 6.25n {vdd} 7n {vdd} 7.05n {vdd-0.1} 9.2n {vdd-0.1} 9.25n {vdd} 10n {vdd}
+ 10.05n {vdd-0.15} 12.2n {vdd-0.15} 12.25n {vdd} 13n {vdd} 13.05n {vdd-0.125}
+ 15.2n {vdd-0.125} 15.25n {vdd} 16n {vdd} 16.05n {vdd-0.2} 18.2n {vdd-0.2} 18.25n {vdd}
+ 19n {vdd} 19.05n {vdd-0.075} 21.2n {vdd-0.075} 21.25n {vdd})
vstn   stn_src 0 pwl(
+ 0 {vdd} 3.2n {vdd} 3.25n {vdd-0.075} 4n {vdd-0.075} 4.05n {vdd} 6.2n {vdd}
+ 6.25n {vdd-0.2} 7n {vdd-0.2} 7.05n {vdd} 9.2n {vdd} 9.25n {vdd-0.1} 10n {vdd-0.1}
+ 10.05n {vdd} 12.2n {vdd} 12.25n {vdd-0.15} 13n {vdd-0.15} 13.05n {vdd} 15.2n {vdd}
+ 15.25n {vdd-0.125} 16n {vdd-0.125} 16.05n {vdd} 18.2n {vdd} 18.25n {vdd-0.2}
+ 19n {vdd-0.2} 19.05n {vdd} 21.2n {vdd} 21.25n {vdd-0.075})
venb   enb_src 0 pwl(
+ 0 0 2.4n 0 2.44n {vdd} 4.2n {vdd} 4.24n 0 5.4n 0 5.44n {vdd} 7.2n {vdd} 7.24n 0 8.4n 0
+ 8.44n {vdd} 10.2n {vdd} 10.24n 0 11.4n 0 11.44n {vdd} 13.2n {vdd} 13.24n 0 14.4n 0
+ 14.44n {vdd} 16.2n {vdd} 16.24n 0 17.4n 0 17.44n {vdd} 19.2n {vdd} 19.24n 0 20.4n 0
+ 20.44n {vdd})
rstp   stp_src stop_p 50
rstn   stn_src stop_n 50
renb   enb_src enb_in 50
xenb   enable enb_in vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------------------
* Comparator, tree and loads
* ------------------------------------------------------------------------------

xcomp  stop_p stop_n ibias stop vcomp 0 stop_comparator
xcstop stop   0 cparasitic C=6f

xtree  stop enable
+      run8 run7 run6 run5 run4 run3 run2 run1 run0
+      run_b8 run_b7 run_b6 run_b5 run_b4 run_b3 run_b2 run_b1 run_b0
+      hold stopped vdd 0 stop_tree

* Line loads from the gate widths of delay_cell and segment_gate at 1.57 fF/um:
* 15.7 fF of RUN and 7.5 fF of RUN_B a cell, 8 fF of strap a leaf, 9 cells on
* leaves 0 to 2 and 8 on the others. HOLD reaches 144 tap buffer gates of 1 fF
* over a 30 fF route.
xlr0   run0   0 cparasitic C=149f
xlb0   run_b0 0 cparasitic C=75.5f
xlr1   run1   0 cparasitic C=149f
xlb1   run_b1 0 cparasitic C=75.5f
xlr2   run2   0 cparasitic C=149f
xlb2   run_b2 0 cparasitic C=75.5f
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
xlhold hold    0 cparasitic C=174f
xlstp  stopped 0 cparasitic C=10f
xcap   cap_q cap_qn stopped vdd vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(vcomp) v(stop_p) v(stop_n) v(run4) i(vcomp)
* A 3 ps maximum step against the 1 ps of tstep moved the walk by 0.06 ps and
* the delay by 0.16 ps at slow_hot, in 42 s of CPU against 115 s.
tran 1p 23.5n 0 3p

let vhalf = v(vcomp)[0]/2
let vdiff = v(stop_p) - v(stop_n)

* ------------------------------------------------------------------------------
* Delay per stop, input zero crossing to the RUN edge at the cells
* ------------------------------------------------------------------------------

let delay = vector(7)
let k = 0
let found = 0
foreach start 3.1n 6.1n 9.1n 12.1n 15.1n 18.1n 21.1n
  meas tran t_in when vdiff=0 rise=1 td=$start
  meas tran t_run when v(run4)=$&vhalf fall=1 td=$start
  let delay[k] = (t_run - t_in)*1e12
  let found = found + 1 + 0*(t_run - t_in)
  unlet t_in t_run
  let k = k + 1
end

* comparator and mirror current, averaged over whole slots
meas tran i_comp avg i(vcomp) from=1n to=22n

* A missed stop leaves a zero in delay, so no figure is printed then.
let walk_ps = vecmax(delay) - vecmin(delay)
let delay_ps = vecmin(delay)
let icomp_ua = -i_comp*1e6
if found eq 7
  print walk_ps delay_ps icomp_ua
else
  echo stop missed
end
quit
.endc

.end
