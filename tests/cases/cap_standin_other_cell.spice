* The netlist holds another cell only
.subckt lib_caparray_old TOP1 BOT1 TOP2 BOT2 B
C1 TOP1 BOT1 50f
C2 TOP2 BOT2 200f
.ends
