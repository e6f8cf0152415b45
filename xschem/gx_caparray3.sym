v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @cell"
template="name=X1 cell=gx_caparray3"
spice_primitive=true
generator=xschem/gx_caparray_symbols.py}
V {}
S {}
E {}
L 4 -75 -5 -45 -5 {}
L 4 -75 5 -45 5 {}
L 4 -60 -50 -60 -5 {}
L 4 -60 5 -60 50 {}
L 4 -15 -5 15 -5 {}
L 4 -15 5 15 5 {}
L 4 0 -50 0 -5 {}
L 4 0 5 0 50 {}
L 4 45 -5 75 -5 {}
L 4 45 5 75 5 {}
L 4 60 -50 60 -5 {}
L 4 60 5 60 50 {}
L 4 100 -10 100 10 {}
L 4 100 10 120 10 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=TOP1 dir=inout}
B 5 -62.5 47.5 -57.5 52.5 {name=BOT1 dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=TOP2 dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=BOT2 dir=inout}
B 5 57.5 -52.5 62.5 -47.5 {name=TOP3 dir=inout}
B 5 57.5 47.5 62.5 52.5 {name=BOT3 dir=inout}
B 5 117.5 7.5 122.5 12.5 {name=B dir=inout}
T {TOP1} -55 -45 0 0 0.15 0.15 {}
T {BOT1} -55 35 0 0 0.15 0.15 {}
T {TOP2} 5 -45 0 0 0.15 0.15 {}
T {BOT2} 5 35 0 0 0.15 0.15 {}
T {TOP3} 65 -45 0 0 0.15 0.15 {}
T {BOT3} 65 35 0 0 0.15 0.15 {}
T {B} 125 0 0 0 0.15 0.15 {}
T {@name} -90 -70 0 0 0.2 0.2 {}
T {@cell} -90 55 0 0 0.2 0.2 {}
