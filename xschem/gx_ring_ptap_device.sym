v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @cell"
template="name=X1 cell=gx_ring_ptap"
spice_primitive=true}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 50 -50 50 50 {}
L 4 50 50 -50 50 {}
L 4 -50 50 -50 -50 {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 50 0 70 0 {}
L 4 -70 0 -10 0 {}
L 4 -10 -20 -10 20 {}
L 4 0 -30 0 30 {}
L 4 0 -20 20 -20 {}
L 4 20 -70 20 -20 {}
L 4 0 20 20 20 {}
L 4 20 20 20 70 {}
L 4 0 0 40 0 {}
B 5 67.5 -2.5 72.5 2.5 {name=B dir=inout}
B 5 17.5 -72.5 22.5 -67.5 {name=D dir=inout}
B 5 -72.5 -2.5 -67.5 2.5 {name=G dir=inout}
B 5 17.5 67.5 22.5 72.5 {name=S dir=inout}
T {B} 60 -15 0 0 0.15 0.15 {}
T {D} 25 -65 0 0 0.15 0.15 {}
T {G} -65 -15 0 0 0.15 0.15 {}
T {S} 25 55 0 0 0.15 0.15 {}
T {p+ tap} -35 -35 0 0 0.15 0.15 {}
T {nfet} 5 -15 0 0 0.15 0.15 {}
T {@name} -50 -65 0 0 0.2 0.2 {}
T {@cell} 55 25 0 0 0.2 0.2 {}
