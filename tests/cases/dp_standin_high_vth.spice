* threshold so high that the common source cannot reach 0.25 V within the supply
.subckt lib_diffpair DA DB GA GB S B
MA DA GA S B nstand_h w=4u l=0.5u
MB DB GB S B nstand_h w=4u l=0.5u
.model nstand_h nmos level=1 vto=1.6 kp=200u lambda=0.05 gamma=0.4 phi=0.7
.ends
.model nstand nmos level=1 vto=0.5 kp=200u lambda=0.05 gamma=0.4 phi=0.7
* the two-row cell stands in as the same pair
.subckt lib_diffpair2 DA DB GA GB S B
X1 DA DB GA GB S B lib_diffpair
.ends
