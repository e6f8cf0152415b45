* 1 mS except within 4 mV of 900 mV, where it conducts 1 nS
.subckt lib_tgate A Z EN ENB VDD VSS
B1 Z A I = (v(Z) - v(A))*(abs(v(A) - 0.9) < 0.004 ? 1n : 1m)
.ends
