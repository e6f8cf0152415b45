* 1 kohm, and a node with no solution above 1.795 V, so the last point of the sweep fails
.subckt lib_tgate A Z EN ENB VDD VSS
R1 Z A 1k
Bx x 0 I = v(A) > 1.795 ? 1 + v(x)*v(x) : v(x)
.ends
