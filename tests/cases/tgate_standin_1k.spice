* 1 kohm over the whole range
.subckt lib_tgate A Z EN ENB VDD VSS
R1 Z A 1k
.ends
