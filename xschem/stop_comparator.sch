v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stop_comparator  CML stop input to CMOS} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -600 -360 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -320 0 0 {name=p2 lab=INN}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -600 -240 0 0 {name=p4 lab=OUT}
C {iopin.sym} -600 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -160 0 0 {name=p6 lab=VSS}
T {bias mirror, 10 uA per 1u/0.5u finger} -40 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MB w=2u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 260 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 290 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l4 lab=VSS}
T {diode for the 20 uA reference, long channel for matching} 60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=MT1 w=20u l=0.5u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 480 260 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 520 290 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 260 0 0 {name=l8 lab=VSS}
T {1:10 tail, 200 uA} 560 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 260 0 0 {name=MT2 w=4u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l9 lab=TAIL2}
C {lab_pin.sym} 980 260 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 1020 290 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 260 0 0 {name=l12 lab=VSS}
T {second stage tail, 40 uA} 1060 220 0 0 0.2 0.2 {}
T {input pair, triode loads} -40 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M1 w=16u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l13 lab=A}
C {lab_pin.sym} -20 780 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 20 810 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 20 780 0 0 {name=l16 lab=VSS}
T {wide pair, steers most of the tail at 150 mV} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 780 0 0 {name=M2 w=16u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 750 0 0 {name=l17 lab=B}
C {lab_pin.sym} 480 780 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 520 810 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 520 780 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 780 0 0 {name=MP1 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 750 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 980 780 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1020 810 0 0 {name=l23 lab=A}
C {lab_pin.sym} 1020 780 0 0 {name=l24 lab=VDD}
T {triode load, gate at VSS, keeps A near VDD so M1 stays saturated at slow_cold} 1060 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 780 0 0 {name=MP2 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1480 780 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1520 810 0 0 {name=l27 lab=B}
C {lab_pin.sym} 1520 780 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 780 0 0 {name=MC1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 750 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1980 780 0 0 {name=l30 lab=A}
C {lab_pin.sym} 2020 810 0 0 {name=l31 lab=A}
C {lab_pin.sym} 2020 780 0 0 {name=l32 lab=VDD}
T {diode clamp, off at balance, stops the full-steered side from collapsing} 2060 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 780 0 0 {name=MC2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 750 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 2480 780 0 0 {name=l34 lab=B}
C {lab_pin.sym} 2520 810 0 0 {name=l35 lab=B}
C {lab_pin.sym} 2520 780 0 0 {name=l36 lab=VDD}
T {second stage, diode loads} -40 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M3 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l37 lab=C}
C {lab_pin.sym} -20 1300 0 0 {name=l38 lab=A}
C {lab_pin.sym} 20 1330 0 0 {name=l39 lab=TAIL2}
C {lab_pin.sym} 20 1300 0 0 {name=l40 lab=VSS}
T {input common mode 0.2 to 0.35 V below VDD} 60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1300 0 0 {name=M4 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1270 0 0 {name=l41 lab=D}
C {lab_pin.sym} 480 1300 0 0 {name=l42 lab=B}
C {lab_pin.sym} 520 1330 0 0 {name=l43 lab=TAIL2}
C {lab_pin.sym} 520 1300 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=MP3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 980 1300 0 0 {name=l46 lab=C}
C {lab_pin.sym} 1020 1330 0 0 {name=l47 lab=C}
C {lab_pin.sym} 1020 1300 0 0 {name=l48 lab=VDD}
T {diode loads keep C and D swings small} 1060 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=MP4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1480 1300 0 0 {name=l50 lab=D}
C {lab_pin.sym} 1520 1330 0 0 {name=l51 lab=D}
C {lab_pin.sym} 1520 1300 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=MK3 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l53 lab=C}
C {lab_pin.sym} 1980 1300 0 0 {name=l54 lab=IBIAS}
C {lab_pin.sym} 2020 1330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2020 1300 0 0 {name=l56 lab=VSS}
T {5 uA keep-alive, so the idle diode and H settle fast and the delay has no memory of the idle time} 2060 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1300 0 0 {name=MK4 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1270 0 0 {name=l57 lab=D}
C {lab_pin.sym} 2480 1300 0 0 {name=l58 lab=IBIAS}
C {lab_pin.sym} 2520 1330 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 2520 1300 0 0 {name=l60 lab=VSS}
T {output mirrors and inverters} -40 1560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MP5 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} -20 1820 0 0 {name=l62 lab=C}
C {lab_pin.sym} 20 1850 0 0 {name=l63 lab=F}
C {lab_pin.sym} 20 1820 0 0 {name=l64 lab=VDD}
T {pull-up of F, 1.5 times the C diode} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1820 0 0 {name=MP6 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1790 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 480 1820 0 0 {name=l66 lab=D}
C {lab_pin.sym} 520 1850 0 0 {name=l67 lab=H}
C {lab_pin.sym} 520 1820 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1820 0 0 {name=MN5 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1790 0 0 {name=l69 lab=F}
C {lab_pin.sym} 980 1820 0 0 {name=l70 lab=H}
C {lab_pin.sym} 1020 1850 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 1820 0 0 {name=l72 lab=VSS}
T {pull-down of F, 1:1 from H} 1060 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1820 0 0 {name=MN6 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1790 0 0 {name=l73 lab=H}
C {lab_pin.sym} 1480 1820 0 0 {name=l74 lab=H}
C {lab_pin.sym} 1520 1850 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1520 1820 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1820 0 0 {name=MP7 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1790 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1980 1820 0 0 {name=l78 lab=F}
C {lab_pin.sym} 2020 1850 0 0 {name=l79 lab=G1}
C {lab_pin.sym} 2020 1820 0 0 {name=l80 lab=VDD}
T {light load on F, so its edge does not depend on the tree} 2060 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1820 0 0 {name=MN7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1790 0 0 {name=l81 lab=G1}
C {lab_pin.sym} 2480 1820 0 0 {name=l82 lab=F}
C {lab_pin.sym} 2520 1850 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2520 1820 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MP8 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} -20 2080 0 0 {name=l86 lab=G1}
C {lab_pin.sym} 20 2110 0 0 {name=l87 lab=G2}
C {lab_pin.sym} 20 2080 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2080 0 0 {name=MN8 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2050 0 0 {name=l89 lab=G2}
C {lab_pin.sym} 480 2080 0 0 {name=l90 lab=G1}
C {lab_pin.sym} 520 2110 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 520 2080 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2080 0 0 {name=MP9 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2050 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 980 2080 0 0 {name=l94 lab=G2}
C {lab_pin.sym} 1020 2110 0 0 {name=l95 lab=OUT}
C {lab_pin.sym} 1020 2080 0 0 {name=l96 lab=VDD}
T {drives the stop tree input} 1060 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2080 0 0 {name=MN9 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2050 0 0 {name=l97 lab=OUT}
C {lab_pin.sym} 1480 2080 0 0 {name=l98 lab=G2}
C {lab_pin.sym} 1520 2110 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1520 2080 0 0 {name=l100 lab=VSS}
T {wire loads, estimated until drawn} -40 2340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=CWTAIL model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l101 lab=TAIL}
C {lab_pin.sym} 0 2630 0 0 {name=l102 lab=VSS}
T {10 to 20 um of route at 0.1 fF/um} 40 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2600 0 0 {name=CWA model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 2570 0 0 {name=l103 lab=A}
C {lab_pin.sym} 500 2630 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 2600 0 0 {name=CWB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 2570 0 0 {name=l105 lab=B}
C {lab_pin.sym} 1000 2630 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 2600 0 0 {name=CWTAIL2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 2570 0 0 {name=l107 lab=TAIL2}
C {lab_pin.sym} 1500 2630 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 2600 0 0 {name=CWC model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 2570 0 0 {name=l109 lab=C}
C {lab_pin.sym} 2000 2630 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 2600 0 0 {name=CWD model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2500 2570 0 0 {name=l111 lab=D}
C {lab_pin.sym} 2500 2630 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 2860 0 0 {name=CWF model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2830 0 0 {name=l113 lab=F}
C {lab_pin.sym} 0 2890 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 2860 0 0 {name=CWH model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 2830 0 0 {name=l115 lab=H}
C {lab_pin.sym} 500 2890 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 2860 0 0 {name=CWG1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 2830 0 0 {name=l117 lab=G1}
C {lab_pin.sym} 1000 2890 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 2860 0 0 {name=CWG2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 2830 0 0 {name=l119 lab=G2}
C {lab_pin.sym} 1500 2890 0 0 {name=l120 lab=VSS}
