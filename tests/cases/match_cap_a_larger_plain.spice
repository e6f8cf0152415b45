* The A-larger pair from a "c" extraction
.subckt lib_diffpair DA DB GA GB S B
X0 DA GA S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
C0 DA B 3e-16
C1 DB B 2e-16
C2 DA S 1.5e-16
C3 DB S 1e-16
C4 GA S 4e-16
C5 GB S 1e-16
C6 GA B 5e-16
C7 GB B 7e-16
C8 DA DB 5e-17
C9 GA GB 8e-17
C10 DA GA 3e-17
C11 DB GB 3e-17
.ends
