* 1 kohm, and 10.3 nA from Z to VSS, 1.02 % of the current from Z
.subckt lib_tgate A Z EN ENB VDD VSS
R1 Z A 1k
Bleak Z VSS I = 10.3n
.ends
