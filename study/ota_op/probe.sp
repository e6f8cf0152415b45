* probe: single nfet_01v8 and pfet_01v8 at Vds = 0.4 V, gate swept

Vdd vdd 0 {vdd}
Vgn gn 0 0
Vdn dn 0 0.4
Vsg vdd gp 0
Vdp dp 0 {vdd - 0.4}

Xn05 dn gn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
Xn10 dn gn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1
Xp05 dp gp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
Xp10 dp gp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1

.control
save @m.xn05.msky130_fd_pr__nfet_01v8[id] @m.xn05.msky130_fd_pr__nfet_01v8[vth] @m.xn05.msky130_fd_pr__nfet_01v8[gm] @m.xn05.msky130_fd_pr__nfet_01v8[gds]
save @m.xn10.msky130_fd_pr__nfet_01v8[id] @m.xn10.msky130_fd_pr__nfet_01v8[vth] @m.xn10.msky130_fd_pr__nfet_01v8[gm] @m.xn10.msky130_fd_pr__nfet_01v8[gds]
dc vgn 0 1.6 0.002
wrdata nfet.dat @m.xn05.msky130_fd_pr__nfet_01v8[id] @m.xn05.msky130_fd_pr__nfet_01v8[vth] @m.xn05.msky130_fd_pr__nfet_01v8[gm] @m.xn05.msky130_fd_pr__nfet_01v8[gds] @m.xn10.msky130_fd_pr__nfet_01v8[id] @m.xn10.msky130_fd_pr__nfet_01v8[vth] @m.xn10.msky130_fd_pr__nfet_01v8[gm] @m.xn10.msky130_fd_pr__nfet_01v8[gds]

reset
save @m.xp05.msky130_fd_pr__pfet_01v8[id] @m.xp05.msky130_fd_pr__pfet_01v8[vth] @m.xp10.msky130_fd_pr__pfet_01v8[id] @m.xp10.msky130_fd_pr__pfet_01v8[vth]
dc vsg 0 1.6 0.002
wrdata pfet.dat @m.xp05.msky130_fd_pr__pfet_01v8[id] @m.xp05.msky130_fd_pr__pfet_01v8[vth] @m.xp10.msky130_fd_pr__pfet_01v8[id] @m.xp10.msky130_fd_pr__pfet_01v8[vth]
.endc
.end
