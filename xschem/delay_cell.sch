v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell  line cell with a tap sampler} 0 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VH}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN_P}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=OUT_N}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {Forward inverters 3/2 um: below this the 1 fF of rail wire dominates the bin} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MN1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=OUT_N}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=IN_P}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=VL}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MP2 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=VH}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=IN_N}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=OUT_P}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MN2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=OUT_P}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=IN_N}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=VL}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MIP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=DP}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=OUT_P}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=T}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=VSS}
T {Sampler first stage input pair, small to keep the rail load near 0.5 fF} 1480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=DN}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=OUT_N}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=T}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MRP w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=RUN_B}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=DP}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=VDD}
T {precharge to VDD while running, minimum because DP and DN have half a period} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=MRN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 340 260 0 0 {name=l30 lab=RUN_B}
C {lab_pin.sym} 380 290 0 0 {name=l31 lab=DN}
C {lab_pin.sym} 380 260 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=MXP w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 700 260 0 0 {name=l34 lab=DN}
C {lab_pin.sym} 740 290 0 0 {name=l35 lab=DP}
C {lab_pin.sym} 740 260 0 0 {name=l36 lab=VDD}
T {keeper, so that the node that falls first holds the other at VDD (minimum, it only has to outpull the losing input)} 760 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=MXN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1060 260 0 0 {name=l38 lab=DP}
C {lab_pin.sym} 1100 290 0 0 {name=l39 lab=DN}
C {lab_pin.sym} 1100 260 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=MT w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l41 lab=T}
C {lab_pin.sym} 1420 260 0 0 {name=l42 lab=RUN_B}
C {lab_pin.sym} 1460 290 0 0 {name=l43 lab=K}
C {lab_pin.sym} 1460 260 0 0 {name=l44 lab=VSS}
T {tail into the kicked node. With the 4 um PMOS tail, 0.5 um gave 663 ps from 1 mV at slow_cold, against 701 ps for 0.15 um with a 2 um PMOS tail.} 1480 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MKP w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l45 lab=K}
C {lab_pin.sym} 1780 260 0 0 {name=l46 lab=RUN}
C {lab_pin.sym} 1820 290 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1820 260 0 0 {name=l48 lab=VSS}
T {The falling RUN edge couples K about 0.25 V below VSS through the gate of XMKC (0.5 x 1 um), which lifts the input overdrive above the rails' 0.54 to 0.59 V crossing at slow_cold. XMKP clamps K to VSS while running. K floats once stopped, so the first stage stops drawing when its charge is spent.} 1840 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MKC w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=K}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=RUN}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=K}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 520 0 0 {name=MTP w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 340 520 0 0 {name=l54 lab=RUN}
C {lab_pin.sym} 380 550 0 0 {name=l55 lab=S}
C {lab_pin.sym} 380 520 0 0 {name=l56 lab=VDD}
T {Sampler second stage PMOS tail, off while running to avoid a path into the held-low outputs. 4 um wakes the second stage before DP and DN have both fallen.} 400 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 520 0 0 {name=MUP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l57 lab=S}
C {lab_pin.sym} 700 520 0 0 {name=l58 lab=SAMPLE_N}
C {lab_pin.sym} 740 550 0 0 {name=l59 lab=SAMPLE_P}
C {lab_pin.sym} 740 520 0 0 {name=l60 lab=VDD}
T {latch, near minimum because each output also carries a tap buffer and wire} 760 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 520 0 0 {name=MUN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 490 0 0 {name=l61 lab=S}
C {lab_pin.sym} 1060 520 0 0 {name=l62 lab=SAMPLE_P}
C {lab_pin.sym} 1100 550 0 0 {name=l63 lab=SAMPLE_N}
C {lab_pin.sym} 1100 520 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=MLP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 490 0 0 {name=l65 lab=SAMPLE_P}
C {lab_pin.sym} 1420 520 0 0 {name=l66 lab=SAMPLE_N}
C {lab_pin.sym} 1460 550 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1460 520 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=MLN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l69 lab=SAMPLE_N}
C {lab_pin.sym} 1780 520 0 0 {name=l70 lab=SAMPLE_P}
C {lab_pin.sym} 1820 550 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1820 520 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MHP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l73 lab=SAMPLE_P}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=DP}
C {lab_pin.sym} 20 810 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=VSS}
T {outputs held low until their first-stage node falls, 0.5 um to hold them against the latch PMOS} 40 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 780 0 0 {name=MHN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l77 lab=SAMPLE_N}
C {lab_pin.sym} 340 780 0 0 {name=l78 lab=DN}
C {lab_pin.sym} 380 810 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 380 780 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=MFP w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 750 0 0 {name=l81 lab=DP}
C {lab_pin.sym} 700 780 0 0 {name=l82 lab=SAMPLE_P}
C {lab_pin.sym} 740 810 0 0 {name=l83 lab=RUN}
C {lab_pin.sym} 740 780 0 0 {name=l84 lab=VSS}
T {The winning output pulls its own first-stage node to RUN, which is at VSS once stopped. K floats and may end above VSS, which would leave XMHP or XMHN half on against the high output. Their sources sit on RUN, not VSS, so that when RUN rises they can no longer hold a first-stage node low against its precharge: on VSS they did, and the sampler stayed latched with a static current through the next conversion.} 760 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 780 0 0 {name=MFN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 750 0 0 {name=l85 lab=DN}
C {lab_pin.sym} 1060 780 0 0 {name=l86 lab=SAMPLE_N}
C {lab_pin.sym} 1100 810 0 0 {name=l87 lab=RUN}
C {lab_pin.sym} 1100 780 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 780 0 0 {name=CWP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1440 750 0 0 {name=l89 lab=OUT_P}
C {lab_pin.sym} 1440 810 0 0 {name=l90 lab=VSS}
T {Wire} 1480 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 780 0 0 {name=CWN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 750 0 0 {name=l91 lab=OUT_N}
C {lab_pin.sym} 1800 810 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=CSP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l93 lab=SAMPLE_P}
C {lab_pin.sym} 0 1070 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 1040 0 0 {name=CSN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 360 1010 0 0 {name=l95 lab=SAMPLE_N}
C {lab_pin.sym} 360 1070 0 0 {name=l96 lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN_P}
C {ipin.sym} -400 40 0 0 {name=p2 lab=IN_N}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUT_P}
C {opin.sym} -400 120 0 0 {name=p4 lab=OUT_N}
C {ipin.sym} -400 160 0 0 {name=p5 lab=RUN}
C {ipin.sym} -400 200 0 0 {name=p6 lab=RUN_B}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {opin.sym} -400 320 0 0 {name=p9 lab=SAMPLE_P}
C {opin.sym} -400 360 0 0 {name=p10 lab=SAMPLE_N}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VH}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VL}
