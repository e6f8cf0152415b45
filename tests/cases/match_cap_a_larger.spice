* A side loaded more, behind another cell whose capacitors must not count
.subckt lib_other DA DB GA GB S B
C0 DA B 1e-12
.ends
.subckt lib_diffpair DA DB
+ GA GB S B
X0 DA__t0 GA__t0 S__t0 B sky130_fd_pr__nfet_01v8 w=1 l=0.5
* wiring
Rw0 DA DA__t0 12.5
C0 DA__n1 B 3e-16
C1 DB__n1 B 2e-16
C2 DA__n1 S__n1
+ 1.5e-16
C3 DB__n1 S__n2 1e-16
C4 GA__n1 S__n1 4e-16
C5 GB__n1 S__n2 1e-16
C6 GA__n1 B 5e-16
C7 GB__n1 B 7e-16
C8 DA__n1 DB__n1 5e-17
C9 GA__n1 GB__n1 8e-17
C10 DA__n1 GA__n1 3e-17
C11 DB__n1 GB__n1 3e-17
.ends lib_diffpair
