v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start_converter  CLK to CLK_P and CLK_N} 0 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 w=1.35u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=A}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {wide PMOS, A rises as fast as B falls through the pass gate} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNT w=0.55u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=CLK}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=B}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MPT w=1.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l13 lab=B}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 420 70 0 0 {name=l15 lab=CLK}
C {lab_pin.sym} 420 100 0 0 {name=l16 lab=VDD}
T {always-on pass gate, PMOS sized so B rises with A falling} 460 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPK1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=B}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=A}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNK1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l21 lab=B}
C {lab_pin.sym} 780 100 0 0 {name=l22 lab=A}
C {lab_pin.sym} 820 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l24 lab=VSS}
T {keeper pair, pulls A and B into step over corners} 860 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPK2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=A}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=B}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MNK2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l29 lab=A}
C {lab_pin.sym} 1180 100 0 0 {name=l30 lab=B}
C {lab_pin.sym} 1220 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l32 lab=VSS}
T {same size as K1} 1260 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=CLK_P}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=A}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l37 lab=CLK_P}
C {lab_pin.sym} -20 500 0 0 {name=l38 lab=A}
C {lab_pin.sym} 20 530 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l40 lab=VSS}
T {2:1 driver into the lead dummy gate and route} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MP3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l41 lab=CLK_N}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=B}
C {lab_pin.sym} 420 370 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MN3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l45 lab=CLK_N}
C {lab_pin.sym} 380 500 0 0 {name=l46 lab=B}
C {lab_pin.sym} 420 530 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l48 lab=VSS}
T {equal to driver 2} 460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPK3 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l49 lab=CLK_N}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=CLK_P}
C {lab_pin.sym} 820 370 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 820 400 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNK3 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l53 lab=CLK_N}
C {lab_pin.sym} 780 500 0 0 {name=l54 lab=CLK_P}
C {lab_pin.sym} 820 530 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 820 500 0 0 {name=l56 lab=VSS}
T {weaker pair, aligns the output edges} 860 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPK4 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l57 lab=CLK_P}
C {lab_pin.sym} 1180 400 0 0 {name=l58 lab=CLK_N}
C {lab_pin.sym} 1220 370 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1220 400 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MNK4 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l61 lab=CLK_P}
C {lab_pin.sym} 1180 500 0 0 {name=l62 lab=CLK_N}
C {lab_pin.sym} 1220 530 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 500 0 0 {name=l64 lab=VSS}
T {same size as K3} 1260 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CA model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l65 lab=A}
C {lab_pin.sym} 1600 30 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=CB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l67 lab=B}
C {lab_pin.sym} 1700 30 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=CP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l69 lab=CLK_P}
C {lab_pin.sym} 1600 430 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 400 0 0 {name=CN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l71 lab=CLK_N}
C {lab_pin.sym} 1700 430 0 0 {name=l72 lab=VSS}
T {estimated route, inner nets and outputs} 1560 -80 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=CLK}
C {opin.sym} -200 -300 0 0 {name=p2 lab=CLK_P}
C {opin.sym} -200 -260 0 0 {name=p3 lab=CLK_N}
C {iopin.sym} -100 -300 0 0 {name=p4 lab=VDD}
C {iopin.sym} -100 -260 0 0 {name=p5 lab=VSS}
