v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -20 80 180 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IBIAS dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=IOTA1 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=IOTA2 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=VCASN dir=out}
B 5 97.5 57.5 102.5 62.5 {name=VCASP dir=out}
B 5 97.5 77.5 102.5 82.5 {name=VCMFB dir=out}
B 5 97.5 97.5 102.5 102.5 {name=VCMI dir=out}
B 5 97.5 117.5 102.5 122.5 {name=VDD dir=inout}
B 5 97.5 137.5 102.5 142.5 {name=VSS dir=inout}
L 4 -100 0 -80 0 {}
T {IBIAS} -75 -6 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
T {IOTA1} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {IOTA2} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {VCASN} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
T {VCASP} 75 54 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
T {VCMFB} 75 74 0 1 0.15 0.15 {}
L 4 80 100 100 100 {}
T {VCMI} 75 94 0 1 0.15 0.15 {}
L 4 80 120 100 120 {}
T {VDD} 75 114 0 1 0.15 0.15 {}
L 4 80 140 100 140 {}
T {VSS} 75 134 0 1 0.15 0.15 {}
T {@symname} -75 185 0 0 0.2 0.2 {}
T {@name} -75 -40 0 0 0.2 0.2 {}
