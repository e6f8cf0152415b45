* The cell lost its BOT2 port
.subckt lib_caparray TOP1 BOT1 TOP2 B
C1 TOP1 BOT1 50f
C2 TOP2 B 200f
.ends
