* 1 mS except within 4 mV of 900 mV, where it conducts nothing
.subckt lib_tgate A Z EN ENB VDD VSS
B1 Z A I = (v(Z) - v(A))*(abs(v(A) - 0.9) < 0.004 ? 0 : 1m)
.ends
