v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -20 80 220 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=PHI1 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=PHI1B dir=out}
B 5 97.5 37.5 102.5 42.5 {name=PHI1E dir=out}
B 5 97.5 57.5 102.5 62.5 {name=PHI1EB dir=out}
B 5 97.5 77.5 102.5 82.5 {name=PHI2 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=PHI2B dir=out}
B 5 97.5 117.5 102.5 122.5 {name=PHI2E dir=out}
B 5 97.5 137.5 102.5 142.5 {name=PHI2EB dir=out}
B 5 97.5 157.5 102.5 162.5 {name=VDD dir=inout}
B 5 97.5 177.5 102.5 182.5 {name=VSS dir=inout}
L 4 -100 0 -80 0 {}
T {CLK} -75 -6 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
T {PHI1} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {PHI1B} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {PHI1E} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
T {PHI1EB} 75 54 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
T {PHI2} 75 74 0 1 0.15 0.15 {}
L 4 80 100 100 100 {}
T {PHI2B} 75 94 0 1 0.15 0.15 {}
L 4 80 120 100 120 {}
T {PHI2E} 75 114 0 1 0.15 0.15 {}
L 4 80 140 100 140 {}
T {PHI2EB} 75 134 0 1 0.15 0.15 {}
L 4 80 160 100 160 {}
T {VDD} 75 154 0 1 0.15 0.15 {}
L 4 80 180 100 180 {}
T {VSS} 75 174 0 1 0.15 0.15 {}
T {@symname} -75 225 0 0 0.2 0.2 {}
T {@name} -75 -40 0 0 0.2 0.2 {}
