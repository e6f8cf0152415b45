* Ideal 1:4 pair with 0.1 fF from TOP1 to BOT2, ports split over a continuation line
.subckt lib_caparray TOP1 BOT1
+ TOP2 BOT2 B
C1 TOP1 BOT1 50f
C2 TOP2 BOT2 200f
Cx TOP1 BOT2 0.1f
Cb BOT1 B 20f
.ends
