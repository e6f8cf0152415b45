v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @cell"
template="name=X1 cell=gx_caparray4"
spice_primitive=true
generator=xschem/gx_caparray_symbols.py}
V {}
S {}
E {}
L 4 -105 -5 -75 -5 {}
L 4 -105 5 -75 5 {}
L 4 -90 -50 -90 -5 {}
L 4 -90 5 -90 50 {}
L 4 -45 -5 -15 -5 {}
L 4 -45 5 -15 5 {}
L 4 -30 -50 -30 -5 {}
L 4 -30 5 -30 50 {}
L 4 15 -5 45 -5 {}
L 4 15 5 45 5 {}
L 4 30 -50 30 -5 {}
L 4 30 5 30 50 {}
L 4 75 -5 105 -5 {}
L 4 75 5 105 5 {}
L 4 90 -50 90 -5 {}
L 4 90 5 90 50 {}
L 4 130 -10 130 10 {}
L 4 130 10 150 10 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=TOP1 dir=inout}
B 5 -92.5 47.5 -87.5 52.5 {name=BOT1 dir=inout}
B 5 -32.5 -52.5 -27.5 -47.5 {name=TOP2 dir=inout}
B 5 -32.5 47.5 -27.5 52.5 {name=BOT2 dir=inout}
B 5 27.5 -52.5 32.5 -47.5 {name=TOP3 dir=inout}
B 5 27.5 47.5 32.5 52.5 {name=BOT3 dir=inout}
B 5 87.5 -52.5 92.5 -47.5 {name=TOP4 dir=inout}
B 5 87.5 47.5 92.5 52.5 {name=BOT4 dir=inout}
B 5 147.5 7.5 152.5 12.5 {name=B dir=inout}
T {TOP1} -85 -45 0 0 0.15 0.15 {}
T {BOT1} -85 35 0 0 0.15 0.15 {}
T {TOP2} -25 -45 0 0 0.15 0.15 {}
T {BOT2} -25 35 0 0 0.15 0.15 {}
T {TOP3} 35 -45 0 0 0.15 0.15 {}
T {BOT3} 35 35 0 0 0.15 0.15 {}
T {TOP4} 95 -45 0 0 0.15 0.15 {}
T {BOT4} 95 35 0 0 0.15 0.15 {}
T {B} 155 0 0 0 0.15 0.15 {}
T {@name} -120 -70 0 0 0.2 0.2 {}
T {@cell} -120 55 0 0 0.2 0.2 {}
