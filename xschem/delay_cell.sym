v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -120 {}
L 4 -80 -90 -60 -90 {}
T {IN_P} -55 -95 0 0 0.15 0.15 {}
L 4 -80 -70 -60 -70 {}
T {IN_N} -55 -75 0 0 0.15 0.15 {}
L 4 -80 -50 -60 -50 {}
T {RUN} -55 -55 0 0 0.15 0.15 {}
L 4 -80 -30 -60 -30 {}
T {RUN_B} -55 -35 0 0 0.15 0.15 {}
L 4 60 -90 80 -90 {}
T {OUT_P} 20 -95 0 0 0.15 0.15 {}
L 4 60 -70 80 -70 {}
T {OUT_N} 20 -75 0 0 0.15 0.15 {}
L 4 60 -50 80 -50 {}
T {SAMPLE_P} 20 -55 0 0 0.15 0.15 {}
L 4 60 -30 80 -30 {}
T {SAMPLE_N} 20 -35 0 0 0.15 0.15 {}
L 4 -40 120 -40 140 {}
T {VDD} -35 80 1 0 0.15 0.15 {}
L 4 -20 120 -20 140 {}
T {VSS} -15 80 1 0 0.15 0.15 {}
L 4 0 120 0 140 {}
T {VH} 5 80 1 0 0.15 0.15 {}
L 4 20 120 20 140 {}
T {VL} 25 80 1 0 0.15 0.15 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=IN_P dir=in}
B 5 -82.5 -72.5 -77.5 -67.5 {name=IN_N dir=in}
B 5 77.5 -92.5 82.5 -87.5 {name=OUT_P dir=out}
B 5 77.5 -72.5 82.5 -67.5 {name=OUT_N dir=out}
B 5 -82.5 -52.5 -77.5 -47.5 {name=RUN dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=RUN_B dir=in}
B 5 -42.5 137.5 -37.5 142.5 {name=VDD dir=inout}
B 5 -22.5 137.5 -17.5 142.5 {name=VSS dir=inout}
B 5 77.5 -52.5 82.5 -47.5 {name=SAMPLE_P dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=SAMPLE_N dir=out}
B 5 -2.5 137.5 2.5 142.5 {name=VH dir=inout}
B 5 17.5 137.5 22.5 142.5 {name=VL dir=inout}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} -55 -117 0 0 0.2 0.2 {}
