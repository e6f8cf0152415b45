* reference drain on S, DREF left open
.subckt lib_mirror DREF DOUT G S B
MR S G S B nstand w=2u l=0.5u
MO DOUT G S B nstand w=8u l=0.5u
.ends
.model nstand nmos level=1 vto=0.5 kp=200u lambda=0.05 gamma=0.4 phi=0.7
