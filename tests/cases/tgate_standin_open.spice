* only a capacitance between A and Z, so no current at DC
.subckt lib_tgate A Z EN ENB VDD VSS
C1 Z A 1p
.ends
