v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @cell"
template="name=X1 cell=gx_mos"
spice_primitive=true}
V {}
S {}
E {}
L 4 -20 0 -10 0 {}
L 4 -10 -20 -10 20 {}
L 4 0 -30 0 30 {}
L 4 0 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 0 20 20 20 {}
L 4 20 20 20 30 {}
L 4 0 0 20 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=inout}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=inout}
T {D} 25 -35 0 0 0.15 0.15 {}
T {G} -25 -15 0 1 0.15 0.15 {}
T {S} 25 25 0 0 0.15 0.15 {}
T {B} 25 -5 0 0 0.15 0.15 {}
T {@name} -15 -40 0 1 0.2 0.2 {}
T {@cell} -15 25 0 1 0.2 0.2 {}
