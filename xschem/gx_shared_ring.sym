v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @cell"
template="name=X1 cell=gx_shared_ring"
spice_primitive=true}
V {}
S {}
E {}
L 4 -80 0 -50 0 {}
L 4 -50 -20 -50 20 {}
L 4 -40 -30 -40 30 {}
L 4 -40 -20 -20 -20 {}
L 4 -20 -60 -20 -20 {}
L 4 -40 20 -20 20 {}
L 4 -20 20 -20 60 {}
L 4 80 0 50 0 {}
L 4 50 -20 50 20 {}
L 4 40 -30 40 30 {}
L 4 40 -20 20 -20 {}
L 4 20 -60 20 -20 {}
L 4 40 20 20 20 {}
L 4 20 20 20 60 {}
L 4 0 0 0 60 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=D1 dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=G1 dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=S1 dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=D2 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=G2 dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=S2 dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=B dir=inout}
T {D1} -15 -55 0 0 0.15 0.15 {}
T {G1} -75 -15 0 0 0.15 0.15 {}
T {S1} -15 45 0 0 0.15 0.15 {}
T {D2} 15 -55 0 1 0.15 0.15 {}
T {G2} 75 -15 0 1 0.15 0.15 {}
T {S2} 15 45 0 1 0.15 0.15 {}
T {B} 5 45 0 0 0.15 0.15 {}
T {@name} -80 -60 0 0 0.2 0.2 {}
T {@cell} -80 45 0 0 0.2 0.2 {}
