* 2:2:4 with capacitor 2 the worst, +0.3 %, and capacitor 3 at -0.2 %
.subckt trio TOP1 BOT1 TOP2 BOT2 TOP3 BOT3 B
C1 TOP1 BOT1 100f
C2 TOP2 BOT2 100.3f
C3 TOP3 BOT3 199.6f
.ends
