* 1 kohm, and 10 nA from Z to VSS, 0.99 % of the current from Z
.subckt lib_tgate A Z EN ENB VDD VSS
R1 Z A 1k
Bleak Z VSS I = 10n
.ends
