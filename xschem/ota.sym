v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -20 80 240 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUTP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=IBIAS dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VCASN dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=VCASP dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=VCMFB dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=VCM dir=in}
B 5 97.5 37.5 102.5 42.5 {name=CMC dir=inout}
B 5 -102.5 137.5 -97.5 142.5 {name=P1 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=P1B dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=P2 dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=P2B dir=in}
B 5 97.5 57.5 102.5 62.5 {name=VDD dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=VSS dir=inout}
L 4 -100 0 -80 0 {}
T {INP} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {INN} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {IBIAS} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {VCASN} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {VCASP} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
T {VCMFB} -75 94 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
T {VCM} -75 114 0 0 0.15 0.15 {}
L 4 -100 140 -80 140 {}
T {P1} -75 134 0 0 0.15 0.15 {}
L 4 -100 160 -80 160 {}
T {P1B} -75 154 0 0 0.15 0.15 {}
L 4 -100 180 -80 180 {}
T {P2} -75 174 0 0 0.15 0.15 {}
L 4 -100 200 -80 200 {}
T {P2B} -75 194 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
T {OUTP} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {OUTN} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {CMC} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
T {VDD} 75 54 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
T {VSS} 75 74 0 1 0.15 0.15 {}
T {@symname} -75 245 0 0 0.2 0.2 {}
T {@name} -75 -40 0 0 0.2 0.2 {}
