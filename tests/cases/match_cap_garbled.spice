* A capacitor line without its value
.subckt lib_diffpair DA DB GA GB S B
C0 DA B 1f
C1 DB B
C2 GA B 1f
C3 GB B 1f
.ends
