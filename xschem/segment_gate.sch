v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {segment_gate  gated rails of a nine-cell segment} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPH w=36u l=0.13u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RUN_B}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VH}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {4 um and 2 um for each of the nine cells} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MNF w=18u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=VL}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=RUN}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 0 0 0 {name=CVH model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l9 lab=VH}
C {lab_pin.sym} 720 30 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 0 0 0 {name=CVL model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l11 lab=VL}
C {lab_pin.sym} 1080 30 0 0 {name=l12 lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VH}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VL}
C {ipin.sym} -400 80 0 0 {name=p3 lab=RUN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=RUN_B}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
