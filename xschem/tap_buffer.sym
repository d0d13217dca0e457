v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
T {A} -55 -35 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
T {HOLD} -55 -15 0 0 0.15 0.15 {}
L 4 60 -30 80 -30 {}
T {Y} 20 -35 0 0 0.15 0.15 {}
L 4 0 -80 0 -60 {}
T {VDD} 5 -58 0 0 0.15 0.15 {}
L 4 0 60 0 80 {}
T {VSS} 5 48 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=A dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=HOLD dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=Y dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} -55 -57 0 0 0.2 0.2 {}
