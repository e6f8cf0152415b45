* drain of A on the common source, DA left open
.subckt lib_diffpair DA DB GA GB S B
MA S GA S B nstand w=4u l=0.5u
MB DB GB S B nstand w=4u l=0.5u
.ends
.model nstand nmos level=1 vto=0.5 kp=200u lambda=0.05 gamma=0.4 phi=0.7
* the two-row cell stands in as the same pair
.subckt lib_diffpair2 DA DB GA GB S B
X1 DA DB GA GB S B lib_diffpair
.ends
