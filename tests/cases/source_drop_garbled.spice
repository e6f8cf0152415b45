* resistor value cut short
.subckt pair DA DB GA GB S B
X1 DA GA S__a B nfet w=1 l=0.5
X2 S__b GB DB B nfet w=1 l=0.5
R1 S S__a 1O0
R2 S S__b 100
.ends pair
