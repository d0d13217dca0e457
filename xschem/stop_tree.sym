v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -210 80 -210 {}
L 4 80 -210 80 210 {}
L 4 80 210 -80 210 {}
L 4 -80 210 -80 -210 {}
L 4 -100 -190 -80 -190 {}
L 4 -100 -170 -80 -170 {}
L 4 80 -190 100 -190 {}
L 4 80 -170 100 -170 {}
L 4 80 -150 100 -150 {}
L 4 80 -130 100 -130 {}
L 4 80 -110 100 -110 {}
L 4 80 -90 100 -90 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 80 50 100 50 {}
L 4 80 70 100 70 {}
L 4 80 90 100 90 {}
L 4 80 110 100 110 {}
L 4 80 130 100 130 {}
L 4 80 150 100 150 {}
L 4 80 170 100 170 {}
L 4 80 190 100 190 {}
L 4 0 -230 0 -210 {}
L 4 0 210 0 230 {}
B 5 -102.5 -192.5 -97.5 -187.5 {name=STOP dir=in}
B 5 -102.5 -172.5 -97.5 -167.5 {name=ENABLE dir=in}
B 5 97.5 -192.5 102.5 -187.5 {name=RUN8 dir=out}
B 5 97.5 -172.5 102.5 -167.5 {name=RUN7 dir=out}
B 5 97.5 -152.5 102.5 -147.5 {name=RUN6 dir=out}
B 5 97.5 -132.5 102.5 -127.5 {name=RUN5 dir=out}
B 5 97.5 -112.5 102.5 -107.5 {name=RUN4 dir=out}
B 5 97.5 -92.5 102.5 -87.5 {name=RUN3 dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=RUN2 dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=RUN1 dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=RUN0 dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=RUN_B8 dir=out}
B 5 97.5 7.5 102.5 12.5 {name=RUN_B7 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=RUN_B6 dir=out}
B 5 97.5 47.5 102.5 52.5 {name=RUN_B5 dir=out}
B 5 97.5 67.5 102.5 72.5 {name=RUN_B4 dir=out}
B 5 97.5 87.5 102.5 92.5 {name=RUN_B3 dir=out}
B 5 97.5 107.5 102.5 112.5 {name=RUN_B2 dir=out}
B 5 97.5 127.5 102.5 132.5 {name=RUN_B1 dir=out}
B 5 97.5 147.5 102.5 152.5 {name=RUN_B0 dir=out}
B 5 97.5 167.5 102.5 172.5 {name=HOLD dir=out}
B 5 97.5 187.5 102.5 192.5 {name=STOPPED dir=out}
B 5 -2.5 -232.5 2.5 -227.5 {name=VDD dir=inout}
B 5 -2.5 227.5 2.5 232.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -75 -225 0 0 0.2 0.2 {}
T {STOP} -75 -195 0 0 0.15 0.15 {}
T {ENABLE} -75 -175 0 0 0.15 0.15 {}
T {RUN8} 75 -195 0 1 0.15 0.15 {}
T {RUN7} 75 -175 0 1 0.15 0.15 {}
T {RUN6} 75 -155 0 1 0.15 0.15 {}
T {RUN5} 75 -135 0 1 0.15 0.15 {}
T {RUN4} 75 -115 0 1 0.15 0.15 {}
T {RUN3} 75 -95 0 1 0.15 0.15 {}
T {RUN2} 75 -75 0 1 0.15 0.15 {}
T {RUN1} 75 -55 0 1 0.15 0.15 {}
T {RUN0} 75 -35 0 1 0.15 0.15 {}
T {RUN_B8} 75 -15 0 1 0.15 0.15 {}
T {RUN_B7} 75 5 0 1 0.15 0.15 {}
T {RUN_B6} 75 25 0 1 0.15 0.15 {}
T {RUN_B5} 75 45 0 1 0.15 0.15 {}
T {RUN_B4} 75 65 0 1 0.15 0.15 {}
T {RUN_B3} 75 85 0 1 0.15 0.15 {}
T {RUN_B2} 75 105 0 1 0.15 0.15 {}
T {RUN_B1} 75 125 0 1 0.15 0.15 {}
T {RUN_B0} 75 145 0 1 0.15 0.15 {}
T {HOLD} 75 165 0 1 0.15 0.15 {}
T {STOPPED} 75 185 0 1 0.15 0.15 {}
T {VDD} 5 -208 0 0 0.15 0.15 {}
T {VSS} 5 198 0 0 0.15 0.15 {}
