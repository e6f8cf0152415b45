* A capacitor line without its value
.subckt lib_caparray TOP1 BOT1 TOP2 BOT2 B
C1 TOP1 BOT1 50f
C2 TOP2 BOT2
.ends
