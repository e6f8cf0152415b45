* resistors on numbered nodes only, with the port joined by no resistor
.subckt pair DA DB GA GB S B
X1 DA GA n1 B nfet w=1 l=0.5
X2 n2 GB DB B nfet w=1 l=0.5
R1 n3 n1 100
R2 n3 n2 0.2k
C1 S B 1f
.ends pair
