* Mirror-image pair, the DA load to B split over three pieces and DB's on one
.subckt lib_diffpair DA DB GA GB S B
X0 DA__t0 GA__t0 S__t0 B sky130_fd_pr__nfet_01v8 w=1 l=0.5
X1 DB__t0 GB__t0 S__t1 B sky130_fd_pr__nfet_01v8 w=1 l=0.5
Rw0 DA DA__t0 12.5
Rw1 DB DB__t0 12.5
C0 DA__n1 B 2e-17
C1 DA__n2 B 2.3e-16
C1a DA__n3 B 5e-17
C2 DB__n1 B 3e-16
C3 DA__n1 S__n1 1.5e-16
C4 DB__n1 S__n2 1.5e-16
C5 GA__n1 S__n1 4e-16
C6 GB__n1 S__n2 4e-16
C7 GA__n1 GB__n1 8e-17
C8 DA__n1 DB__n1 5e-17
.ends
