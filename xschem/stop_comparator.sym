v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=IBIAS dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -75 -55 0 0 0.2 0.2 {}
T {INP} -75 -25 0 0 0.15 0.15 {}
T {INN} -75 -5 0 0 0.15 0.15 {}
T {IBIAS} -75 15 0 0 0.15 0.15 {}
T {OUT} 75 -25 0 1 0.15 0.15 {}
T {VDD} 5 -38 0 0 0.15 0.15 {}
T {VSS} 5 28 0 0 0.15 0.15 {}
