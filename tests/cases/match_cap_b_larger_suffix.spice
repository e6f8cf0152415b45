* The B-larger pair with SPICE scale factors
.subckt lib_diffpair DA DB GA GB S B
C0 DA__n1 B 0.2f
C1 DB__n1 B 600a
C2 DA__n1 S__n1 1E-4P
C3 DB__n1 S__n2 0.15fF
C4 GA__n1 S__n1 1e-7n
C5 GB__n1 S__n2 1.2e-10u
C6 GA__n1 B 7e-13m
C7 GB__n1 B 650A
C8 DA__n1 DB__n1 5e-23meg
C9 GA__n1 GB__n1 80a
C10 DA__n1 GA__n1 30a
C11 DB__n1 GB__n1 3e-17
.ends
