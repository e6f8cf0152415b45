* GB carries devices and resistors but no capacitor
.subckt lib_diffpair DA DB GA GB S B
X0 DB__t0 GB__t0 S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
Rw0 GB GB__t0 20.1
C0 DA B 1f
C1 DB B 1f
C2 GA B 1f
C3 GB__t0 GB__n1 1f
.ends
