* Capacitor 2 in series with a floating node, which ngspice reports as singular
.subckt lib_caparray TOP1 BOT1 TOP2 BOT2 B
C1 TOP1 BOT1 50f
C2 TOP2 n2 200f
.ends
