* pieces named in another extractor's form, S.a and S.b
.subckt pair DA DB GA GB S B
X1 DA GA S.a B nfet w=1 l=0.5
X2 S.b GB DB B nfet w=1 l=0.5
R1 S S.a 100
R2 S S.b 0.2k
C1 S B 1f
.ends pair
