v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_buffer  tap rail to TAP, gated by HOLD} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=X}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {minimum input, the tap rail sees about 0.3 fF} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MNA w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=X}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=M}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MPH w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=HOLD}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=X}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VDD}
T {HOLD low forces X high, so Y stays 0 while running} 780 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MNH w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=M}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=HOLD}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MPY w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=X}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=Y}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=VDD}
T {drives a flip-flop D input and route within a cycle} 1500 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNY w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=X}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=CX model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l25 lab=X}
C {lab_pin.sym} 0 290 0 0 {name=l26 lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {ipin.sym} -400 40 0 0 {name=p2 lab=HOLD}
C {opin.sym} -400 80 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
