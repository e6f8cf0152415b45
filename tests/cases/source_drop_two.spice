* finger A reaches the port through 100 ohm, finger B through 200 ohm
.subckt pair DA DB GA GB S B
X1 DA GA S__a B nfet w=1 l=0.5
X2 S__b GB DB B nfet w=1 l=0.5
X3 S__d S S__d B nfet w=1 l=0.5
R1 S S__a 100
R2 S S__b 0.2k
R3 S S__d 1k
C1 S B 1f
.ends pair
