v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @cell"
template="name=X1 cell=gx_mirror"
spice_primitive=true}
V {}
S {}
E {}
L 4 -40 -30 -40 30 {}
L 4 -30 -20 -30 20 {}
L 4 -40 -20 -60 -20 {}
L 4 -60 -60 -60 -20 {}
L 4 -40 20 -60 20 {}
L 4 -60 20 -60 40 {}
L 4 40 -30 40 30 {}
L 4 30 -20 30 20 {}
L 4 40 -20 60 -20 {}
L 4 60 -60 60 -20 {}
L 4 40 20 60 20 {}
L 4 60 20 60 40 {}
L 4 -30 0 30 0 {}
L 4 0 -20 0 0 {}
L 4 -60 -20 0 -20 {}
L 4 -60 40 60 40 {}
L 4 0 40 0 60 {}
L 4 80 50 80 60 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=DREF dir=inout}
B 5 57.5 -62.5 62.5 -57.5 {name=DOUT dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=S dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=B dir=inout}
T {DREF} -55 -55 0 0 0.15 0.15 {}
T {DOUT} 55 -55 0 1 0.15 0.15 {}
T {S} 5 45 0 0 0.15 0.15 {}
T {B} 85 45 0 0 0.15 0.15 {}
T {@name} -100 -60 0 0 0.2 0.2 {}
T {@cell} -100 45 0 0 0.2 0.2 {}
