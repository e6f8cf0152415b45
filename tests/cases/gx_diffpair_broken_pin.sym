v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @cell"
template="name=X1 cell=gx_diffpair"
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
L 4 -20 20 -20 40 {}
L 4 80 0 50 0 {}
L 4 50 -20 50 20 {}
L 4 40 -30 40 30 {}
L 4 40 -20 20 -20 {}
L 4 20 -60 20 -20 {}
L 4 40 20 20 20 {}
L 4 20 20 20 40 {}
L 4 -20 40 20 40 {}
L 4 0 40 0 60 {}
L 4 60 50 60 60 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=DA dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=DB dir=inout}
B 5 -82.5 -2.5 -77.5 {name=GA dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=GB dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=S dir=inout}
B 5 57.5 57.5 62.5 62.5 {name=B dir=inout}
T {DA} -15 -55 0 0 0.15 0.15 {}
T {DB} 15 -55 0 1 0.15 0.15 {}
T {GA} -75 -15 0 0 0.15 0.15 {}
T {GB} 75 -15 0 1 0.15 0.15 {}
T {S} 5 45 0 0 0.15 0.15 {}
T {B} 65 45 0 0 0.15 0.15 {}
T {@name} -80 -60 0 0 0.2 0.2 {}
T {@cell} -80 45 0 0 0.2 0.2 {}
