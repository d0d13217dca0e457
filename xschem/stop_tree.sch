v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stop_tree  stop latch and RUN fanout} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -600 -360 0 0 {name=p1 lab=STOP}
C {ipin.sym} -600 -320 0 0 {name=p2 lab=ENABLE}
C {opin.sym} -600 -280 0 0 {name=p3 lab=RUN8}
C {opin.sym} -600 -240 0 0 {name=p4 lab=RUN7}
C {opin.sym} -600 -200 0 0 {name=p5 lab=RUN6}
C {opin.sym} -600 -160 0 0 {name=p6 lab=RUN5}
C {opin.sym} -600 -120 0 0 {name=p7 lab=RUN4}
C {opin.sym} -600 -80 0 0 {name=p8 lab=RUN3}
C {opin.sym} -600 -40 0 0 {name=p9 lab=RUN2}
C {opin.sym} -600 0 0 0 {name=p10 lab=RUN1}
C {opin.sym} -600 40 0 0 {name=p11 lab=RUN0}
C {opin.sym} -600 80 0 0 {name=p12 lab=RUN_B8}
C {opin.sym} -600 120 0 0 {name=p13 lab=RUN_B7}
C {opin.sym} -600 160 0 0 {name=p14 lab=RUN_B6}
C {opin.sym} -600 200 0 0 {name=p15 lab=RUN_B5}
C {opin.sym} -600 240 0 0 {name=p16 lab=RUN_B4}
C {opin.sym} -600 280 0 0 {name=p17 lab=RUN_B3}
C {opin.sym} -600 320 0 0 {name=p18 lab=RUN_B2}
C {opin.sym} -600 360 0 0 {name=p19 lab=RUN_B1}
C {opin.sym} -600 400 0 0 {name=p20 lab=RUN_B0}
C {opin.sym} -600 440 0 0 {name=p21 lab=HOLD}
C {opin.sym} -600 480 0 0 {name=p22 lab=STOPPED}
C {iopin.sym} -600 520 0 0 {name=p23 lab=VDD}
C {iopin.sym} -600 560 0 0 {name=p24 lab=VSS}
T {stop latch, set while STOP and ENABLE are high, cleared while ENABLE is low} -40 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNS1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l41 lab=QB}
C {lab_pin.sym} -20 1040 0 0 {name=l42 lab=STOP}
C {lab_pin.sym} 20 1070 0 0 {name=l43 lab=NS2}
C {lab_pin.sym} 20 1040 0 0 {name=l44 lab=VSS}
T {QB = not(ENABLE and (Q or STOP)). A STOP already high when ENABLE rises sets it at once, so the conversion ends at the arming time and the logic flags it by phase} 60 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1040 0 0 {name=MNS3 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1010 0 0 {name=l49 lab=NS2}
C {lab_pin.sym} 980 1040 0 0 {name=l50 lab=ENABLE}
C {lab_pin.sym} 1020 1070 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1020 1040 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1040 0 0 {name=MNS4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 0 {name=l53 lab=QB}
C {lab_pin.sym} 1480 1040 0 0 {name=l54 lab=Q}
C {lab_pin.sym} 1520 1070 0 0 {name=l55 lab=NS2}
C {lab_pin.sym} 1520 1040 0 0 {name=l56 lab=VSS}
T {hold path, not timing critical} 1560 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1040 0 0 {name=MPS1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1980 1040 0 0 {name=l58 lab=ENABLE}
C {lab_pin.sym} 2020 1070 0 0 {name=l59 lab=QB}
C {lab_pin.sym} 2020 1040 0 0 {name=l60 lab=VDD}
T {clear path, QB carries the whole split load} 2060 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1040 0 0 {name=MPS2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1010 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 2480 1040 0 0 {name=l62 lab=Q}
C {lab_pin.sym} 2520 1070 0 0 {name=l63 lab=PS1}
C {lab_pin.sym} 2520 1040 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1300 0 0 {name=MPS4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1270 0 0 {name=l69 lab=PS1}
C {lab_pin.sym} 480 1300 0 0 {name=l70 lab=STOP}
C {lab_pin.sym} 520 1330 0 0 {name=l71 lab=QB}
C {lab_pin.sym} 520 1300 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=MPQ w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 980 1300 0 0 {name=l74 lab=QB}
C {lab_pin.sym} 1020 1330 0 0 {name=l75 lab=Q}
C {lab_pin.sym} 1020 1300 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MNQ w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 0 {name=l77 lab=Q}
C {lab_pin.sym} 1480 1300 0 0 {name=l78 lab=QB}
C {lab_pin.sym} 1520 1330 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1520 1300 0 0 {name=l80 lab=VSS}
T {complementary split} -40 1560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MPY w=5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} -20 1820 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 20 1850 0 0 {name=l83 lab=Y}
C {lab_pin.sym} 20 1820 0 0 {name=l84 lab=VDD}
T {Y rises at stop} 60 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1820 0 0 {name=MNY w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1790 0 0 {name=l85 lab=Y}
C {lab_pin.sym} 480 1820 0 0 {name=l86 lab=QB}
C {lab_pin.sym} 520 1850 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 520 1820 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1820 0 0 {name=MNX w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1790 0 0 {name=l89 lab=QB}
C {lab_pin.sym} 980 1820 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1020 1850 0 0 {name=l91 lab=X}
C {lab_pin.sym} 1020 1820 0 0 {name=l92 lab=VSS}
T {always-on pass gate, delay matched to the Y inverter} 1060 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1820 0 0 {name=MPX w=5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1790 0 0 {name=l93 lab=QB}
C {lab_pin.sym} 1480 1820 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1520 1850 0 0 {name=l95 lab=X}
C {lab_pin.sym} 1520 1820 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1820 0 0 {name=MPR1 w=16u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1790 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1980 1820 0 0 {name=l98 lab=X}
C {lab_pin.sym} 2020 1850 0 0 {name=l99 lab=R1}
C {lab_pin.sym} 2020 1820 0 0 {name=l100 lab=VDD}
T {first stages of the RUN and RUN_B chains} 2060 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1820 0 0 {name=MNR1 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1790 0 0 {name=l101 lab=R1}
C {lab_pin.sym} 2480 1820 0 0 {name=l102 lab=X}
C {lab_pin.sym} 2520 1850 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2520 1820 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MPB1 w=16u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} -20 2080 0 0 {name=l106 lab=Y}
C {lab_pin.sym} 20 2110 0 0 {name=l107 lab=B1}
C {lab_pin.sym} 20 2080 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2080 0 0 {name=MNB1 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2050 0 0 {name=l109 lab=B1}
C {lab_pin.sym} 480 2080 0 0 {name=l110 lab=Y}
C {lab_pin.sym} 520 2110 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 520 2080 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2080 0 0 {name=MPCR w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2050 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 980 2080 0 0 {name=l114 lab=R1}
C {lab_pin.sym} 1020 2110 0 0 {name=l115 lab=B1}
C {lab_pin.sym} 1020 2080 0 0 {name=l116 lab=VDD}
T {weak cross-coupled pair aligns R1 and B1} 1060 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2080 0 0 {name=MNCR w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2050 0 0 {name=l117 lab=B1}
C {lab_pin.sym} 1480 2080 0 0 {name=l118 lab=R1}
C {lab_pin.sym} 1520 2110 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1520 2080 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2080 0 0 {name=MPCB w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2050 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1980 2080 0 0 {name=l122 lab=B1}
C {lab_pin.sym} 2020 2110 0 0 {name=l123 lab=R1}
C {lab_pin.sym} 2020 2080 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2080 0 0 {name=MNCB w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 2050 0 0 {name=l125 lab=R1}
C {lab_pin.sym} 2480 2080 0 0 {name=l126 lab=B1}
C {lab_pin.sym} 2520 2110 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2520 2080 0 0 {name=l128 lab=VSS}
T {trunks, one per polarity, along the line} -40 2340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPRT w=60u l=0.13u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} -20 2600 0 0 {name=l130 lab=R1}
C {lab_pin.sym} 20 2630 0 0 {name=l131 lab=R2}
C {lab_pin.sym} 20 2600 0 0 {name=l132 lab=VDD}
T {drives nine leaf inputs and the trunk route} 60 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2600 0 0 {name=MNRT w=42u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2570 0 0 {name=l133 lab=R2}
C {lab_pin.sym} 480 2600 0 0 {name=l134 lab=R1}
C {lab_pin.sym} 520 2630 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 520 2600 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2600 0 0 {name=MPBT w=96u l=0.13u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2570 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 980 2600 0 0 {name=l138 lab=B1}
C {lab_pin.sym} 1020 2630 0 0 {name=l139 lab=B2}
C {lab_pin.sym} 1020 2600 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2600 0 0 {name=MNBT w=42u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2570 0 0 {name=l141 lab=B2}
C {lab_pin.sym} 1480 2600 0 0 {name=l142 lab=B1}
C {lab_pin.sym} 1520 2630 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1520 2600 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 2600 0 0 {name=CR2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2000 2570 0 0 {name=l145 lab=R2}
C {lab_pin.sym} 2000 2630 0 0 {name=l146 lab=VSS}
T {trunk route along the line, estimated} 2040 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 2600 0 0 {name=CB2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2500 2570 0 0 {name=l147 lab=B2}
C {lab_pin.sym} 2500 2630 0 0 {name=l148 lab=VSS}
T {leaf drivers, one pair per segment} -40 2860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=MPPR0 w=48u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} -20 3120 0 0 {name=l150 lab=R2}
C {lab_pin.sym} 20 3150 0 0 {name=l151 lab=PR0}
C {lab_pin.sym} 20 3120 0 0 {name=l152 lab=VDD}
T {pre-driver keeps the trunk load small} 60 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3120 0 0 {name=MNPR0 w=30u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3090 0 0 {name=l153 lab=PR0}
C {lab_pin.sym} 480 3120 0 0 {name=l154 lab=R2}
C {lab_pin.sym} 520 3150 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 520 3120 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3120 0 0 {name=MPL0 w=80u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3090 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 980 3120 0 0 {name=l158 lab=PR0}
C {lab_pin.sym} 1020 3150 0 0 {name=l159 lab=RUN0}
C {lab_pin.sym} 1020 3120 0 0 {name=l160 lab=VDD}
T {sized for 9 cells (28 fF RUN_B, 17 fF RUN each) and a strap} 1060 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3120 0 0 {name=MNL0 w=50u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3090 0 0 {name=l161 lab=RUN0}
C {lab_pin.sym} 1480 3120 0 0 {name=l162 lab=PR0}
C {lab_pin.sym} 1520 3150 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 1520 3120 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3120 0 0 {name=MPPB0 w=48u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3090 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 1980 3120 0 0 {name=l166 lab=B2}
C {lab_pin.sym} 2020 3150 0 0 {name=l167 lab=PB0}
C {lab_pin.sym} 2020 3120 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 3120 0 0 {name=MNPB0 w=30u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 3090 0 0 {name=l169 lab=PB0}
C {lab_pin.sym} 2480 3120 0 0 {name=l170 lab=B2}
C {lab_pin.sym} 2520 3150 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 2520 3120 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3380 0 0 {name=MPLB0 w=80u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} -20 3380 0 0 {name=l174 lab=PB0}
C {lab_pin.sym} 20 3410 0 0 {name=l175 lab=RUN_B0}
C {lab_pin.sym} 20 3380 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3380 0 0 {name=MNLB0 w=50u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3350 0 0 {name=l177 lab=RUN_B0}
C {lab_pin.sym} 480 3380 0 0 {name=l178 lab=PB0}
C {lab_pin.sym} 520 3410 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 520 3380 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3380 0 0 {name=MPPR1 w=48u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3350 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 980 3380 0 0 {name=l182 lab=R2}
C {lab_pin.sym} 1020 3410 0 0 {name=l183 lab=PR1}
C {lab_pin.sym} 1020 3380 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3380 0 0 {name=MNPR1 w=30u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3350 0 0 {name=l185 lab=PR1}
C {lab_pin.sym} 1480 3380 0 0 {name=l186 lab=R2}
C {lab_pin.sym} 1520 3410 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 1520 3380 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3380 0 0 {name=MPL1 w=80u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3350 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 1980 3380 0 0 {name=l190 lab=PR1}
C {lab_pin.sym} 2020 3410 0 0 {name=l191 lab=RUN1}
C {lab_pin.sym} 2020 3380 0 0 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 3380 0 0 {name=MNL1 w=50u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 3350 0 0 {name=l193 lab=RUN1}
C {lab_pin.sym} 2480 3380 0 0 {name=l194 lab=PR1}
C {lab_pin.sym} 2520 3410 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 2520 3380 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3640 0 0 {name=MPPB1 w=48u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} -20 3640 0 0 {name=l198 lab=B2}
C {lab_pin.sym} 20 3670 0 0 {name=l199 lab=PB1}
C {lab_pin.sym} 20 3640 0 0 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3640 0 0 {name=MNPB1 w=30u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3610 0 0 {name=l201 lab=PB1}
C {lab_pin.sym} 480 3640 0 0 {name=l202 lab=B2}
C {lab_pin.sym} 520 3670 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 520 3640 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3640 0 0 {name=MPLB1 w=80u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3610 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 980 3640 0 0 {name=l206 lab=PB1}
C {lab_pin.sym} 1020 3670 0 0 {name=l207 lab=RUN_B1}
C {lab_pin.sym} 1020 3640 0 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3640 0 0 {name=MNLB1 w=50u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3610 0 0 {name=l209 lab=RUN_B1}
C {lab_pin.sym} 1480 3640 0 0 {name=l210 lab=PB1}
C {lab_pin.sym} 1520 3670 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1520 3640 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3640 0 0 {name=MPPR2 w=48u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3610 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 1980 3640 0 0 {name=l214 lab=R2}
C {lab_pin.sym} 2020 3670 0 0 {name=l215 lab=PR2}
C {lab_pin.sym} 2020 3640 0 0 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 3640 0 0 {name=MNPR2 w=30u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 3610 0 0 {name=l217 lab=PR2}
C {lab_pin.sym} 2480 3640 0 0 {name=l218 lab=R2}
C {lab_pin.sym} 2520 3670 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 2520 3640 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=MPL2 w=80u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} -20 3900 0 0 {name=l222 lab=PR2}
C {lab_pin.sym} 20 3930 0 0 {name=l223 lab=RUN2}
C {lab_pin.sym} 20 3900 0 0 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3900 0 0 {name=MNL2 w=50u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3870 0 0 {name=l225 lab=RUN2}
C {lab_pin.sym} 480 3900 0 0 {name=l226 lab=PR2}
C {lab_pin.sym} 520 3930 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 520 3900 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3900 0 0 {name=MPPB2 w=48u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3870 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 980 3900 0 0 {name=l230 lab=B2}
C {lab_pin.sym} 1020 3930 0 0 {name=l231 lab=PB2}
C {lab_pin.sym} 1020 3900 0 0 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3900 0 0 {name=MNPB2 w=30u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3870 0 0 {name=l233 lab=PB2}
C {lab_pin.sym} 1480 3900 0 0 {name=l234 lab=B2}
C {lab_pin.sym} 1520 3930 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 1520 3900 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3900 0 0 {name=MPLB2 w=80u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3870 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 1980 3900 0 0 {name=l238 lab=PB2}
C {lab_pin.sym} 2020 3930 0 0 {name=l239 lab=RUN_B2}
C {lab_pin.sym} 2020 3900 0 0 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 3900 0 0 {name=MNLB2 w=50u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 3870 0 0 {name=l241 lab=RUN_B2}
C {lab_pin.sym} 2480 3900 0 0 {name=l242 lab=PB2}
C {lab_pin.sym} 2520 3930 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 2520 3900 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4160 0 0 {name=MPPR3 w=48u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} -20 4160 0 0 {name=l246 lab=R2}
C {lab_pin.sym} 20 4190 0 0 {name=l247 lab=PR3}
C {lab_pin.sym} 20 4160 0 0 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 4160 0 0 {name=MNPR3 w=30u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 4130 0 0 {name=l249 lab=PR3}
C {lab_pin.sym} 480 4160 0 0 {name=l250 lab=R2}
C {lab_pin.sym} 520 4190 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 520 4160 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4160 0 0 {name=MPL3 w=80u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 4130 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 980 4160 0 0 {name=l254 lab=PR3}
C {lab_pin.sym} 1020 4190 0 0 {name=l255 lab=RUN3}
C {lab_pin.sym} 1020 4160 0 0 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4160 0 0 {name=MNL3 w=50u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4130 0 0 {name=l257 lab=RUN3}
C {lab_pin.sym} 1480 4160 0 0 {name=l258 lab=PR3}
C {lab_pin.sym} 1520 4190 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 1520 4160 0 0 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 4160 0 0 {name=MPPB3 w=48u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 4130 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 1980 4160 0 0 {name=l262 lab=B2}
C {lab_pin.sym} 2020 4190 0 0 {name=l263 lab=PB3}
C {lab_pin.sym} 2020 4160 0 0 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 4160 0 0 {name=MNPB3 w=30u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 4130 0 0 {name=l265 lab=PB3}
C {lab_pin.sym} 2480 4160 0 0 {name=l266 lab=B2}
C {lab_pin.sym} 2520 4190 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 2520 4160 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4420 0 0 {name=MPLB3 w=80u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4390 0 0 {name=l269 lab=VDD}
C {lab_pin.sym} -20 4420 0 0 {name=l270 lab=PB3}
C {lab_pin.sym} 20 4450 0 0 {name=l271 lab=RUN_B3}
C {lab_pin.sym} 20 4420 0 0 {name=l272 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 4420 0 0 {name=MNLB3 w=50u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 4390 0 0 {name=l273 lab=RUN_B3}
C {lab_pin.sym} 480 4420 0 0 {name=l274 lab=PB3}
C {lab_pin.sym} 520 4450 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 520 4420 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4420 0 0 {name=MPPR4 w=48u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 4390 0 0 {name=l277 lab=VDD}
C {lab_pin.sym} 980 4420 0 0 {name=l278 lab=R2}
C {lab_pin.sym} 1020 4450 0 0 {name=l279 lab=PR4}
C {lab_pin.sym} 1020 4420 0 0 {name=l280 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4420 0 0 {name=MNPR4 w=30u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4390 0 0 {name=l281 lab=PR4}
C {lab_pin.sym} 1480 4420 0 0 {name=l282 lab=R2}
C {lab_pin.sym} 1520 4450 0 0 {name=l283 lab=VSS}
C {lab_pin.sym} 1520 4420 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 4420 0 0 {name=MPL4 w=80u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 4390 0 0 {name=l285 lab=VDD}
C {lab_pin.sym} 1980 4420 0 0 {name=l286 lab=PR4}
C {lab_pin.sym} 2020 4450 0 0 {name=l287 lab=RUN4}
C {lab_pin.sym} 2020 4420 0 0 {name=l288 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 4420 0 0 {name=MNL4 w=50u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 4390 0 0 {name=l289 lab=RUN4}
C {lab_pin.sym} 2480 4420 0 0 {name=l290 lab=PR4}
C {lab_pin.sym} 2520 4450 0 0 {name=l291 lab=VSS}
C {lab_pin.sym} 2520 4420 0 0 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4680 0 0 {name=MPPB4 w=48u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4650 0 0 {name=l293 lab=VDD}
C {lab_pin.sym} -20 4680 0 0 {name=l294 lab=B2}
C {lab_pin.sym} 20 4710 0 0 {name=l295 lab=PB4}
C {lab_pin.sym} 20 4680 0 0 {name=l296 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 4680 0 0 {name=MNPB4 w=30u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 4650 0 0 {name=l297 lab=PB4}
C {lab_pin.sym} 480 4680 0 0 {name=l298 lab=B2}
C {lab_pin.sym} 520 4710 0 0 {name=l299 lab=VSS}
C {lab_pin.sym} 520 4680 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4680 0 0 {name=MPLB4 w=80u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 4650 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} 980 4680 0 0 {name=l302 lab=PB4}
C {lab_pin.sym} 1020 4710 0 0 {name=l303 lab=RUN_B4}
C {lab_pin.sym} 1020 4680 0 0 {name=l304 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4680 0 0 {name=MNLB4 w=50u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4650 0 0 {name=l305 lab=RUN_B4}
C {lab_pin.sym} 1480 4680 0 0 {name=l306 lab=PB4}
C {lab_pin.sym} 1520 4710 0 0 {name=l307 lab=VSS}
C {lab_pin.sym} 1520 4680 0 0 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 4680 0 0 {name=MPPR5 w=48u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 4650 0 0 {name=l309 lab=VDD}
C {lab_pin.sym} 1980 4680 0 0 {name=l310 lab=R2}
C {lab_pin.sym} 2020 4710 0 0 {name=l311 lab=PR5}
C {lab_pin.sym} 2020 4680 0 0 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 4680 0 0 {name=MNPR5 w=30u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 4650 0 0 {name=l313 lab=PR5}
C {lab_pin.sym} 2480 4680 0 0 {name=l314 lab=R2}
C {lab_pin.sym} 2520 4710 0 0 {name=l315 lab=VSS}
C {lab_pin.sym} 2520 4680 0 0 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4940 0 0 {name=MPL5 w=80u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4910 0 0 {name=l317 lab=VDD}
C {lab_pin.sym} -20 4940 0 0 {name=l318 lab=PR5}
C {lab_pin.sym} 20 4970 0 0 {name=l319 lab=RUN5}
C {lab_pin.sym} 20 4940 0 0 {name=l320 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 4940 0 0 {name=MNL5 w=50u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 4910 0 0 {name=l321 lab=RUN5}
C {lab_pin.sym} 480 4940 0 0 {name=l322 lab=PR5}
C {lab_pin.sym} 520 4970 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 520 4940 0 0 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4940 0 0 {name=MPPB5 w=48u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 4910 0 0 {name=l325 lab=VDD}
C {lab_pin.sym} 980 4940 0 0 {name=l326 lab=B2}
C {lab_pin.sym} 1020 4970 0 0 {name=l327 lab=PB5}
C {lab_pin.sym} 1020 4940 0 0 {name=l328 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4940 0 0 {name=MNPB5 w=30u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4910 0 0 {name=l329 lab=PB5}
C {lab_pin.sym} 1480 4940 0 0 {name=l330 lab=B2}
C {lab_pin.sym} 1520 4970 0 0 {name=l331 lab=VSS}
C {lab_pin.sym} 1520 4940 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 4940 0 0 {name=MPLB5 w=80u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 4910 0 0 {name=l333 lab=VDD}
C {lab_pin.sym} 1980 4940 0 0 {name=l334 lab=PB5}
C {lab_pin.sym} 2020 4970 0 0 {name=l335 lab=RUN_B5}
C {lab_pin.sym} 2020 4940 0 0 {name=l336 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 4940 0 0 {name=MNLB5 w=50u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 4910 0 0 {name=l337 lab=RUN_B5}
C {lab_pin.sym} 2480 4940 0 0 {name=l338 lab=PB5}
C {lab_pin.sym} 2520 4970 0 0 {name=l339 lab=VSS}
C {lab_pin.sym} 2520 4940 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5200 0 0 {name=MPPR6 w=48u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5170 0 0 {name=l341 lab=VDD}
C {lab_pin.sym} -20 5200 0 0 {name=l342 lab=R2}
C {lab_pin.sym} 20 5230 0 0 {name=l343 lab=PR6}
C {lab_pin.sym} 20 5200 0 0 {name=l344 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 5200 0 0 {name=MNPR6 w=30u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 5170 0 0 {name=l345 lab=PR6}
C {lab_pin.sym} 480 5200 0 0 {name=l346 lab=R2}
C {lab_pin.sym} 520 5230 0 0 {name=l347 lab=VSS}
C {lab_pin.sym} 520 5200 0 0 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 5200 0 0 {name=MPL6 w=80u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 5170 0 0 {name=l349 lab=VDD}
C {lab_pin.sym} 980 5200 0 0 {name=l350 lab=PR6}
C {lab_pin.sym} 1020 5230 0 0 {name=l351 lab=RUN6}
C {lab_pin.sym} 1020 5200 0 0 {name=l352 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 5200 0 0 {name=MNL6 w=50u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 5170 0 0 {name=l353 lab=RUN6}
C {lab_pin.sym} 1480 5200 0 0 {name=l354 lab=PR6}
C {lab_pin.sym} 1520 5230 0 0 {name=l355 lab=VSS}
C {lab_pin.sym} 1520 5200 0 0 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 5200 0 0 {name=MPPB6 w=48u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 5170 0 0 {name=l357 lab=VDD}
C {lab_pin.sym} 1980 5200 0 0 {name=l358 lab=B2}
C {lab_pin.sym} 2020 5230 0 0 {name=l359 lab=PB6}
C {lab_pin.sym} 2020 5200 0 0 {name=l360 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 5200 0 0 {name=MNPB6 w=30u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 5170 0 0 {name=l361 lab=PB6}
C {lab_pin.sym} 2480 5200 0 0 {name=l362 lab=B2}
C {lab_pin.sym} 2520 5230 0 0 {name=l363 lab=VSS}
C {lab_pin.sym} 2520 5200 0 0 {name=l364 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5460 0 0 {name=MPLB6 w=80u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5430 0 0 {name=l365 lab=VDD}
C {lab_pin.sym} -20 5460 0 0 {name=l366 lab=PB6}
C {lab_pin.sym} 20 5490 0 0 {name=l367 lab=RUN_B6}
C {lab_pin.sym} 20 5460 0 0 {name=l368 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 5460 0 0 {name=MNLB6 w=50u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 5430 0 0 {name=l369 lab=RUN_B6}
C {lab_pin.sym} 480 5460 0 0 {name=l370 lab=PB6}
C {lab_pin.sym} 520 5490 0 0 {name=l371 lab=VSS}
C {lab_pin.sym} 520 5460 0 0 {name=l372 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 5460 0 0 {name=MPPR7 w=48u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 5430 0 0 {name=l373 lab=VDD}
C {lab_pin.sym} 980 5460 0 0 {name=l374 lab=R2}
C {lab_pin.sym} 1020 5490 0 0 {name=l375 lab=PR7}
C {lab_pin.sym} 1020 5460 0 0 {name=l376 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 5460 0 0 {name=MNPR7 w=30u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 5430 0 0 {name=l377 lab=PR7}
C {lab_pin.sym} 1480 5460 0 0 {name=l378 lab=R2}
C {lab_pin.sym} 1520 5490 0 0 {name=l379 lab=VSS}
C {lab_pin.sym} 1520 5460 0 0 {name=l380 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 5460 0 0 {name=MPL7 w=80u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 5430 0 0 {name=l381 lab=VDD}
C {lab_pin.sym} 1980 5460 0 0 {name=l382 lab=PR7}
C {lab_pin.sym} 2020 5490 0 0 {name=l383 lab=RUN7}
C {lab_pin.sym} 2020 5460 0 0 {name=l384 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 5460 0 0 {name=MNL7 w=50u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 5430 0 0 {name=l385 lab=RUN7}
C {lab_pin.sym} 2480 5460 0 0 {name=l386 lab=PR7}
C {lab_pin.sym} 2520 5490 0 0 {name=l387 lab=VSS}
C {lab_pin.sym} 2520 5460 0 0 {name=l388 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5720 0 0 {name=MPPB7 w=48u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5690 0 0 {name=l389 lab=VDD}
C {lab_pin.sym} -20 5720 0 0 {name=l390 lab=B2}
C {lab_pin.sym} 20 5750 0 0 {name=l391 lab=PB7}
C {lab_pin.sym} 20 5720 0 0 {name=l392 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 5720 0 0 {name=MNPB7 w=30u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 5690 0 0 {name=l393 lab=PB7}
C {lab_pin.sym} 480 5720 0 0 {name=l394 lab=B2}
C {lab_pin.sym} 520 5750 0 0 {name=l395 lab=VSS}
C {lab_pin.sym} 520 5720 0 0 {name=l396 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 5720 0 0 {name=MPLB7 w=80u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 5690 0 0 {name=l397 lab=VDD}
C {lab_pin.sym} 980 5720 0 0 {name=l398 lab=PB7}
C {lab_pin.sym} 1020 5750 0 0 {name=l399 lab=RUN_B7}
C {lab_pin.sym} 1020 5720 0 0 {name=l400 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 5720 0 0 {name=MNLB7 w=50u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 5690 0 0 {name=l401 lab=RUN_B7}
C {lab_pin.sym} 1480 5720 0 0 {name=l402 lab=PB7}
C {lab_pin.sym} 1520 5750 0 0 {name=l403 lab=VSS}
C {lab_pin.sym} 1520 5720 0 0 {name=l404 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 5720 0 0 {name=MPPR8 w=48u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 5690 0 0 {name=l405 lab=VDD}
C {lab_pin.sym} 1980 5720 0 0 {name=l406 lab=R2}
C {lab_pin.sym} 2020 5750 0 0 {name=l407 lab=PR8}
C {lab_pin.sym} 2020 5720 0 0 {name=l408 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 5720 0 0 {name=MNPR8 w=30u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 5690 0 0 {name=l409 lab=PR8}
C {lab_pin.sym} 2480 5720 0 0 {name=l410 lab=R2}
C {lab_pin.sym} 2520 5750 0 0 {name=l411 lab=VSS}
C {lab_pin.sym} 2520 5720 0 0 {name=l412 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5980 0 0 {name=MPL8 w=80u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5950 0 0 {name=l413 lab=VDD}
C {lab_pin.sym} -20 5980 0 0 {name=l414 lab=PR8}
C {lab_pin.sym} 20 6010 0 0 {name=l415 lab=RUN8}
C {lab_pin.sym} 20 5980 0 0 {name=l416 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 5980 0 0 {name=MNL8 w=50u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 5950 0 0 {name=l417 lab=RUN8}
C {lab_pin.sym} 480 5980 0 0 {name=l418 lab=PR8}
C {lab_pin.sym} 520 6010 0 0 {name=l419 lab=VSS}
C {lab_pin.sym} 520 5980 0 0 {name=l420 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 5980 0 0 {name=MPPB8 w=48u l=0.13u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 5950 0 0 {name=l421 lab=VDD}
C {lab_pin.sym} 980 5980 0 0 {name=l422 lab=B2}
C {lab_pin.sym} 1020 6010 0 0 {name=l423 lab=PB8}
C {lab_pin.sym} 1020 5980 0 0 {name=l424 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 5980 0 0 {name=MNPB8 w=30u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 5950 0 0 {name=l425 lab=PB8}
C {lab_pin.sym} 1480 5980 0 0 {name=l426 lab=B2}
C {lab_pin.sym} 1520 6010 0 0 {name=l427 lab=VSS}
C {lab_pin.sym} 1520 5980 0 0 {name=l428 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 5980 0 0 {name=MPLB8 w=80u l=0.13u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 5950 0 0 {name=l429 lab=VDD}
C {lab_pin.sym} 1980 5980 0 0 {name=l430 lab=PB8}
C {lab_pin.sym} 2020 6010 0 0 {name=l431 lab=RUN_B8}
C {lab_pin.sym} 2020 5980 0 0 {name=l432 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 5980 0 0 {name=MNLB8 w=50u l=0.13u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 5950 0 0 {name=l433 lab=RUN_B8}
C {lab_pin.sym} 2480 5980 0 0 {name=l434 lab=PB8}
C {lab_pin.sym} 2520 6010 0 0 {name=l435 lab=VSS}
C {lab_pin.sym} 2520 5980 0 0 {name=l436 lab=VSS}
T {HOLD and STOPPED buffers} -40 6240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6500 0 0 {name=MPH1 w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6470 0 0 {name=l437 lab=VDD}
C {lab_pin.sym} -20 6500 0 0 {name=l438 lab=Q}
C {lab_pin.sym} 20 6530 0 0 {name=l439 lab=H1}
C {lab_pin.sym} 20 6500 0 0 {name=l440 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 6500 0 0 {name=MNH1 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 6470 0 0 {name=l441 lab=H1}
C {lab_pin.sym} 480 6500 0 0 {name=l442 lab=Q}
C {lab_pin.sym} 520 6530 0 0 {name=l443 lab=VSS}
C {lab_pin.sym} 520 6500 0 0 {name=l444 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 6500 0 0 {name=MPH2 w=32u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 6470 0 0 {name=l445 lab=VDD}
C {lab_pin.sym} 980 6500 0 0 {name=l446 lab=H1}
C {lab_pin.sym} 1020 6530 0 0 {name=l447 lab=HOLD}
C {lab_pin.sym} 1020 6500 0 0 {name=l448 lab=VDD}
T {drives 144 tap buffer gates and their route, 100 ps edge at slow_hot} 1060 6460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 6500 0 0 {name=MNH2 w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 6470 0 0 {name=l449 lab=HOLD}
C {lab_pin.sym} 1480 6500 0 0 {name=l450 lab=H1}
C {lab_pin.sym} 1520 6530 0 0 {name=l451 lab=VSS}
C {lab_pin.sym} 1520 6500 0 0 {name=l452 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 6500 0 0 {name=MPST1 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 6470 0 0 {name=l453 lab=VDD}
C {lab_pin.sym} 1980 6500 0 0 {name=l454 lab=Q}
C {lab_pin.sym} 2020 6530 0 0 {name=l455 lab=ST1}
C {lab_pin.sym} 2020 6500 0 0 {name=l456 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 6500 0 0 {name=MNST1 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 6470 0 0 {name=l457 lab=ST1}
C {lab_pin.sym} 2480 6500 0 0 {name=l458 lab=Q}
C {lab_pin.sym} 2520 6530 0 0 {name=l459 lab=VSS}
C {lab_pin.sym} 2520 6500 0 0 {name=l460 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6760 0 0 {name=MPST2 w=10u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6730 0 0 {name=l461 lab=VDD}
C {lab_pin.sym} -20 6760 0 0 {name=l462 lab=ST1}
C {lab_pin.sym} 20 6790 0 0 {name=l463 lab=STOPPED}
C {lab_pin.sym} 20 6760 0 0 {name=l464 lab=VDD}
T {drives the capture clock and its route, 60 ps edge at slow_hot} 60 6720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 6760 0 0 {name=MNST2 w=5u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 6730 0 0 {name=l465 lab=STOPPED}
C {lab_pin.sym} 480 6760 0 0 {name=l466 lab=ST1}
C {lab_pin.sym} 520 6790 0 0 {name=l467 lab=VSS}
C {lab_pin.sym} 520 6760 0 0 {name=l468 lab=VSS}
T {wire loads, estimated until drawn} -40 7020 0 0 0.3 0.3 {}
T {10 to 30 um of route at 0.1 fF/um} 40 7240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 7280 0 0 {name=CWQB model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 7250 0 0 {name=l475 lab=QB}
C {lab_pin.sym} 1500 7310 0 0 {name=l476 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 7280 0 0 {name=CWQ model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 7250 0 0 {name=l477 lab=Q}
C {lab_pin.sym} 2000 7310 0 0 {name=l478 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 7280 0 0 {name=CWX model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2500 7250 0 0 {name=l479 lab=X}
C {lab_pin.sym} 2500 7310 0 0 {name=l480 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 7540 0 0 {name=CWY model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 7510 0 0 {name=l481 lab=Y}
C {lab_pin.sym} 0 7570 0 0 {name=l482 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 7540 0 0 {name=CWR1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 7510 0 0 {name=l483 lab=R1}
C {lab_pin.sym} 500 7570 0 0 {name=l484 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 7540 0 0 {name=CWB1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 7510 0 0 {name=l485 lab=B1}
C {lab_pin.sym} 1000 7570 0 0 {name=l486 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 7540 0 0 {name=CWH1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 7510 0 0 {name=l487 lab=H1}
C {lab_pin.sym} 1500 7570 0 0 {name=l488 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 7540 0 0 {name=CWST1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 7510 0 0 {name=l489 lab=ST1}
C {lab_pin.sym} 2000 7570 0 0 {name=l490 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 7540 0 0 {name=CWPR0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2500 7510 0 0 {name=l491 lab=PR0}
C {lab_pin.sym} 2500 7570 0 0 {name=l492 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 7800 0 0 {name=CWPR1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 7770 0 0 {name=l493 lab=PR1}
C {lab_pin.sym} 0 7830 0 0 {name=l494 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 7800 0 0 {name=CWPR2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 7770 0 0 {name=l495 lab=PR2}
C {lab_pin.sym} 500 7830 0 0 {name=l496 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 7800 0 0 {name=CWPR3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 7770 0 0 {name=l497 lab=PR3}
C {lab_pin.sym} 1000 7830 0 0 {name=l498 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 7800 0 0 {name=CWPR4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 7770 0 0 {name=l499 lab=PR4}
C {lab_pin.sym} 1500 7830 0 0 {name=l500 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 7800 0 0 {name=CWPR5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 7770 0 0 {name=l501 lab=PR5}
C {lab_pin.sym} 2000 7830 0 0 {name=l502 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 7800 0 0 {name=CWPR6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2500 7770 0 0 {name=l503 lab=PR6}
C {lab_pin.sym} 2500 7830 0 0 {name=l504 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 8060 0 0 {name=CWPR7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 8030 0 0 {name=l505 lab=PR7}
C {lab_pin.sym} 0 8090 0 0 {name=l506 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 8060 0 0 {name=CWPR8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 8030 0 0 {name=l507 lab=PR8}
C {lab_pin.sym} 500 8090 0 0 {name=l508 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 8060 0 0 {name=CWPB0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 8030 0 0 {name=l509 lab=PB0}
C {lab_pin.sym} 1000 8090 0 0 {name=l510 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 8060 0 0 {name=CWPB1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 8030 0 0 {name=l511 lab=PB1}
C {lab_pin.sym} 1500 8090 0 0 {name=l512 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 8060 0 0 {name=CWPB2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 8030 0 0 {name=l513 lab=PB2}
C {lab_pin.sym} 2000 8090 0 0 {name=l514 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 8060 0 0 {name=CWPB3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2500 8030 0 0 {name=l515 lab=PB3}
C {lab_pin.sym} 2500 8090 0 0 {name=l516 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 8320 0 0 {name=CWPB4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 8290 0 0 {name=l517 lab=PB4}
C {lab_pin.sym} 0 8350 0 0 {name=l518 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 8320 0 0 {name=CWPB5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 8290 0 0 {name=l519 lab=PB5}
C {lab_pin.sym} 500 8350 0 0 {name=l520 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 8320 0 0 {name=CWPB6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 8290 0 0 {name=l521 lab=PB6}
C {lab_pin.sym} 1000 8350 0 0 {name=l522 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 8320 0 0 {name=CWPB7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 8290 0 0 {name=l523 lab=PB7}
C {lab_pin.sym} 1500 8350 0 0 {name=l524 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 8320 0 0 {name=CWPB8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 8290 0 0 {name=l525 lab=PB8}
C {lab_pin.sym} 2000 8350 0 0 {name=l526 lab=VSS}
