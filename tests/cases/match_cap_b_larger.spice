* B side loaded more, the largest difference on the drain totals
.subckt lib_diffpair DA DB GA GB S B
C0 DA__n1 B 2e-16
C1 DB__n1 B 6e-16
C2 DA__n1 S__n1 1e-16
C3 DB__n1 S__n2 1.5e-16
C4 GA__n1 S__n1 1e-16
C5 GB__n1 S__n2 1.2e-16
C6 GA__n1 B 7e-16
C7 GB__n1 B 6.5e-16
C8 DA__n1 DB__n1 5e-17
C9 GA__n1 GB__n1 8e-17
C10 DA__n1 GA__n1 3e-17
C11 DB__n1 GB__n1 3e-17
.ends
