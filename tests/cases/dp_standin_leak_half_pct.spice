* a leak from S to B takes 0.5 % of the tail at 0.25 V
.subckt lib_diffpair DA DB GA GB S B
MA DA GA S B nstand w=4u l=0.5u
MB DB GB S B nstand w=4u l=0.5u
RLEAK S B 1.25meg
.ends
.model nstand nmos level=1 vto=0.5 kp=200u lambda=0.05 gamma=0.4 phi=0.7
* the two-row cell stands in as the same pair
.subckt lib_diffpair2 DA DB GA GB S B
X1 DA DB GA GB S B lib_diffpair
.ends
