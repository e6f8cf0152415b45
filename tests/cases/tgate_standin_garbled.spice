* conductance expression cut short
.subckt lib_tgate A Z EN ENB VDD VSS
B1 Z A I = (v(Z) - v(A))/(1k +
.ends
