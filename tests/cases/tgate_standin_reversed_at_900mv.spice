* 1 mS except within 4 mV of 900 mV, where the current runs from A to Z
.subckt lib_tgate A Z EN ENB VDD VSS
B1 Z A I = (v(Z) - v(A))*(abs(v(A) - 0.9) < 0.004 ? -1m : 1m)
.ends
