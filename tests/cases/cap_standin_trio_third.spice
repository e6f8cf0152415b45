* 2:2:4 with capacitor 2 at -0.2 % and capacitor 3 the worst, +0.3 %
.subckt trio TOP1 BOT1 TOP2 BOT2 TOP3 BOT3 B
C1 TOP1 BOT1 100f
C2 TOP2 BOT2 99.8f
C3 TOP3 BOT3 200.6f
.ends
