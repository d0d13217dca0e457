v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell  latching pseudo-differential delay cell} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPH w=12u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RUN_B}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VH}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {header shared by both inverters, 4x the forward PMOS because its resistance sets most of the bin} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MP1 w=3u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=VH}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=IN_P}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=OUT_N}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VDD}
T {forward PMOS 1.5x NMOS} 420 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN1 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=OUT_N}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=IN_P}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=VL}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MP2 w=3u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=VH}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=IN_N}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=OUT_P}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MN2 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=OUT_P}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=IN_N}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=VL}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNF w=8u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=VL}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=RUN}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=VSS}
T {footer shared by both inverters} 1860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNL1 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=DP}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=OUT_N}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=VSS}
T {latch NMOS, source on VSS so its gate loads the line to ground, not across the rails} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=MNS1 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l29 lab=OUT_P}
C {lab_pin.sym} 340 260 0 0 {name=l30 lab=RUN_B}
C {lab_pin.sym} 380 290 0 0 {name=l31 lab=DP}
C {lab_pin.sym} 380 260 0 0 {name=l32 lab=VSS}
T {latch switch next to the rail, off while running} 420 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MNL2 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l33 lab=DN}
C {lab_pin.sym} 700 260 0 0 {name=l34 lab=OUT_P}
C {lab_pin.sym} 740 290 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 740 260 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=MNS2 w=3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 0 {name=l37 lab=OUT_N}
C {lab_pin.sym} 1060 260 0 0 {name=l38 lab=RUN_B}
C {lab_pin.sym} 1100 290 0 0 {name=l39 lab=DN}
C {lab_pin.sym} 1100 260 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 260 0 0 {name=MPL1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1420 260 0 0 {name=l42 lab=OUT_N}
C {lab_pin.sym} 1460 290 0 0 {name=l43 lab=UP}
C {lab_pin.sym} 1460 260 0 0 {name=l44 lab=VDD}
T {latch PMOS, minimum, restores the high rail after the decision} 1500 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MPS1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l45 lab=UP}
C {lab_pin.sym} 1780 260 0 0 {name=l46 lab=RUN}
C {lab_pin.sym} 1820 290 0 0 {name=l47 lab=OUT_P}
C {lab_pin.sym} 1820 260 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPL2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=OUT_P}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=UN}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 520 0 0 {name=MPS2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l53 lab=UN}
C {lab_pin.sym} 340 520 0 0 {name=l54 lab=RUN}
C {lab_pin.sym} 380 550 0 0 {name=l55 lab=OUT_N}
C {lab_pin.sym} 380 520 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 520 0 0 {name=MPB1 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 700 520 0 0 {name=l58 lab=RUN}
C {lab_pin.sym} 740 550 0 0 {name=l59 lab=OUT_P}
C {lab_pin.sym} 740 520 0 0 {name=l60 lab=VDD}
T {pull-up lifts the metastable point to about 0.73 V, where the NMOS pair has overdrive at slow_cold} 780 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 520 0 0 {name=MPB2 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 490 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1060 520 0 0 {name=l62 lab=RUN}
C {lab_pin.sym} 1100 550 0 0 {name=l63 lab=OUT_N}
C {lab_pin.sym} 1100 520 0 0 {name=l64 lab=VDD}
T {the pull-up on the low rail keeps drawing while stopped, about 110 uA a cell at slow_cold and 320 uA at fast_cold} 1140 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 520 0 0 {name=CWP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1440 490 0 0 {name=l65 lab=OUT_P}
C {lab_pin.sym} 1440 550 0 0 {name=l66 lab=VSS}
T {rail wire inside the cell} 1500 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 520 0 0 {name=CWN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 490 0 0 {name=l67 lab=OUT_N}
C {lab_pin.sym} 1800 550 0 0 {name=l68 lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN_P}
C {ipin.sym} -400 40 0 0 {name=p2 lab=IN_N}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUT_P}
C {opin.sym} -400 120 0 0 {name=p4 lab=OUT_N}
C {ipin.sym} -400 160 0 0 {name=p5 lab=RUN}
C {ipin.sym} -400 200 0 0 {name=p6 lab=RUN_B}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
