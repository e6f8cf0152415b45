* Saturation current of each device that sets the non-overlap gap, at VGS = VDS = VDD

.include header.sp

Vvdd vdd 0 {vdd}
Vn dn 0 0
Vp dp 0 0
Xnor_p1 m1 0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xnor_p2 dp 0 m1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xdly_n dn2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
Vdn2 vdd dn2 0
Xdly_p dp2 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1
Vdp2 dp2 0 0
Xearly_n dn3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2
Vdn3 vdd dn3 0

.control
op
echo "i_nor_p = $&i(vp)"
echo "i_dly_n = $&i(vdn2)"
echo "i_dly_p = $&i(vdp2)"
echo "i_early_n = $&i(vdn3)"
.endc
.end
