* A threshold 1 mV above B, so GA must sit 1 mV above GB
.subckt lib_diffpair DA DB GA GB S B
MA DA GA S B nstand_a w=4u l=0.5u
MB DB GB S B nstand w=4u l=0.5u
.model nstand_a nmos level=1 vto=0.501 kp=200u lambda=0.05 gamma=0.4 phi=0.7
.ends
.model nstand nmos level=1 vto=0.5 kp=200u lambda=0.05 gamma=0.4 phi=0.7
* the two-row cell stands in as the same pair
.subckt lib_diffpair2 DA DB GA GB S B
X1 DA DB GA GB S B lib_diffpair
.ends
