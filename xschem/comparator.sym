v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -80 -20 80 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=CLK dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=D dir=out}
B 5 97.5 17.5 102.5 22.5 {name=DB dir=out}
B 5 97.5 37.5 102.5 42.5 {name=VDD dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout}
L 4 -100 0 -80 0 {}
T {INP} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {INN} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {CLK} -75 34 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
T {D} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {DB} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {VDD} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
T {VSS} 75 54 0 1 0.15 0.15 {}
T {@symname} -75 105 0 0 0.2 0.2 {}
T {@name} -75 -40 0 0 0.2 0.2 {}
