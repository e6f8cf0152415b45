* The common source is not brought out
.subckt lib_diffpair DA DB GA GB B
C0 DA B 1f
C1 DB B 1f
C2 GA B 1f
C3 GB B 1f
.ends
