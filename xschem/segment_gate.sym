v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -50 -60 -50 {}
T {RUN} -55 -55 0 0 0.15 0.15 {}
L 4 -80 -30 -60 -30 {}
T {RUN_B} -55 -35 0 0 0.15 0.15 {}
L 4 -40 80 -40 100 {}
T {VH} -35 40 1 0 0.15 0.15 {}
L 4 -20 80 -20 100 {}
T {VL} -15 40 1 0 0.15 0.15 {}
L 4 0 80 0 100 {}
T {VDD} 5 40 1 0 0.15 0.15 {}
L 4 20 80 20 100 {}
T {VSS} 25 40 1 0 0.15 0.15 {}
B 5 -42.5 97.5 -37.5 102.5 {name=VH dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=VL dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=RUN dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=RUN_B dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=VDD dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=VSS dir=inout}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} -55 -77 0 0 0.2 0.2 {}
