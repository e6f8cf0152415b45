v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @cell"
template="name=X1 cell=gx_tgate"
spice_primitive=true}
V {}
S {}
E {}
L 4 -60 0 -30 0 {}
L 4 30 0 60 0 {}
L 4 -30 -20 -30 20 {}
L 4 30 -20 30 20 {}
L 4 -30 -20 30 20 {}
L 4 -30 20 30 -20 {}
L 4 0 -50 0 -14 {}
L 4 0 14 0 42 {}
L 4 40 -50 40 -30 {}
L 4 40 30 40 50 {}
A 4 0 46 4 0 360 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=Z dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=EN dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=ENB dir=inout}
B 5 37.5 -52.5 42.5 -47.5 {name=VDD dir=inout}
B 5 37.5 47.5 42.5 52.5 {name=VSS dir=inout}
T {A} -55 -15 0 0 0.15 0.15 {}
T {Z} 45 -15 0 0 0.15 0.15 {}
T {EN} 5 -45 0 0 0.15 0.15 {}
T {ENB} 5 30 0 0 0.15 0.15 {}
T {VDD} 45 -45 0 0 0.15 0.15 {}
T {VSS} 45 35 0 0 0.15 0.15 {}
T {@name} -60 -65 0 0 0.2 0.2 {}
T {@cell} -60 55 0 0 0.2 0.2 {}
