* extracted without resistance
.subckt pair DA DB GA GB S B
X1 DA GA S B nfet w=1 l=0.5
X2 S GB DB B nfet w=1 l=0.5
C1 S B 1f
.ends pair
