v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=CLK_P dir=out}
B 5 77.5 17.5 82.5 22.5 {name=CLK_N dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} -45 -10 0 0 0.2 0.2 {}
T {@name} -55 -45 0 0 0.2 0.2 {}
T {CLK} -55 -5 0 0 0.15 0.15 {}
T {CLK_P} 20 -25 0 0 0.15 0.15 {}
T {CLK_N} 20 15 0 0 0.15 0.15 {}
T {VDD} 5 -48 0 0 0.15 0.15 {}
T {VSS} 5 38 0 0 0.15 0.15 {}
