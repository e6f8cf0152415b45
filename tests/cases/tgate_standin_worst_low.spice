* 1 kohm rising 200 ohm/V, with a 2 kohm hump at 450 mV and a 1 kohm hump at 1350 mV
.subckt lib_tgate A Z EN ENB VDD VSS
B1 Z A I = (v(Z) - v(A))/(1k + 200*v(A) + 2k*exp(-((v(A) - 0.45)/0.1)**2) + 1k*exp(-((v(A) - 1.35)/0.1)**2))
.ends
