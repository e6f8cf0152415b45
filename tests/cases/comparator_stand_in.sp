* Behavioural comparator for the bench tests: decides on CLK rising with a
* set offset and hysteresis and holds D while CLK is low.
.subckt comparator INP INN CLK D DB VDD VSS vos=0 hyst=0
* the decision, against the held one
Bdecide want VSS V = (V(INP) - V(INN) - {vos} + {hyst} * (V(held) / V(VDD) - 0.5) > 0) ? V(VDD) : 0
* master follows while CLK is high, slave keeps the last decision while CLK is low
Smaster want D CLK VSS sclose
Cd D VSS 1p
Sslave D held CLK VSS sopen
Ch held VSS 1p
Bdb DB VSS V = V(VDD) - V(D)
.model sclose sw vt=0.9 vh=0.01 ron=100 roff=1e12
.model sopen sw vt=0.9 vh=0.01 ron=1e12 roff=100
.ends
