* two devices on a net split by wiring resistors
.subckt cell A Z G B
X0 A__1 G__1 Z__1 B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X1 Z__2 G__2 A__2 B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
Rw0 A A__1 12.5
Rw1 A__1 A__2 3.2
Rw2 Z__1 Z 7.0
Rw3 Z__2 Z__1 2.0
Rw4 G G__1 100
Rw5 G__1 G__2 80
C0 A__1 B 1.5e-16
C1 A__2 Z__2 2e-17
C2 A__1 A__2 1e-17
R0 Z B 1e6
.ends cell
