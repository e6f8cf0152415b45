v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @cell"
template="name=X1 cell=gx_ring_ptap"
spice_primitive=true}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 30 -30 30 30 {}
L 4 30 30 -30 30 {}
L 4 -30 30 -30 -30 {}
L 4 -20 -20 20 -20 {}
L 4 20 -20 20 20 {}
L 4 20 20 -20 20 {}
L 4 -20 20 -20 -20 {}
L 4 0 30 0 40 {}
B 5 -2.5 37.5 2.5 42.5 {name=B dir=inout}
T {B} 5 30 0 0 0.15 0.15 {}
T {p+ tap} 0 0 0 0 0.15 0.15 {hcenter=true vcenter=true}
T {@name} -30 -45 0 0 0.2 0.2 {}
T {@cell} 35 -10 0 0 0.2 0.2 {}
