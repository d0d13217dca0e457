v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 -70 -60 -70 {}
T {IN_P} -55 -75 0 0 0.15 0.15 {}
L 4 -80 -50 -60 -50 {}
T {IN_N} -55 -55 0 0 0.15 0.15 {}
L 4 60 -70 80 -70 {}
T {OUT_P} 20 -75 0 0 0.15 0.15 {}
L 4 60 -50 80 -50 {}
T {OUT_N} 20 -55 0 0 0.15 0.15 {}
L 4 -80 -30 -60 -30 {}
T {RUN} -55 -35 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
T {RUN_B} -55 -15 0 0 0.15 0.15 {}
L 4 0 -120 0 -100 {}
T {VDD} 5 -98 0 0 0.15 0.15 {}
L 4 0 100 0 120 {}
T {VSS} 5 88 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=IN_P dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=IN_N dir=in}
B 5 77.5 -72.5 82.5 -67.5 {name=OUT_P dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=OUT_N dir=out}
B 5 -82.5 -32.5 -77.5 -27.5 {name=RUN dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=RUN_B dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} -55 -97 0 0 0.2 0.2 {}
