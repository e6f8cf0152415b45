* Comparator held at its balance point with the clock high, for the latch's
* regeneration time constant from gm and C

.include header.sp
.include cells.spice

Vvdd vdd 0 {vdd}
Vclk clk 0 {vdd}
Vin in 0 {vdd/2}
Xdut in in clk d db vdd 0 comparator
Cd d 0 20f
Cdb db 0 20f

.control
op
* The latch node LA: drains of xlatn.xm1, xlatp's A device and xrl.xm1, the
* gates of xlatn.xm2, xlatp's B device and the buffers
let gm_n = @m.xdut.xlatn.xm1.msky130_fd_pr__nfet_01v8[gm]
let gds_n = @m.xdut.xlatn.xm1.msky130_fd_pr__nfet_01v8[gds]
let gm_p = @m.xdut.xlatp.xma.msky130_fd_pr__pfet_01v8[gm]
let gds_p = @m.xdut.xlatp.xma.msky130_fd_pr__pfet_01v8[gds]
let c_drains = @m.xdut.xlatn.xm1.msky130_fd_pr__nfet_01v8[cdd] + @m.xdut.xlatn.xm1.msky130_fd_pr__nfet_01v8[capbd]
let c_drains = c_drains + @m.xdut.xlatp.xma.msky130_fd_pr__pfet_01v8[cdd] + @m.xdut.xlatp.xma.msky130_fd_pr__pfet_01v8[capbd]
let c_drains = c_drains + @m.xdut.xrl.xm1.msky130_fd_pr__pfet_01v8[cdd] + @m.xdut.xrl.xm1.msky130_fd_pr__pfet_01v8[capbd]
let c_gates = @m.xdut.xlatn.xm2.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.xlatp.xmb.msky130_fd_pr__pfet_01v8[cgg]
let c_gates = c_gates + @m.xdut.xbufn.xm1.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.xbufp.xm1.msky130_fd_pr__pfet_01v8[cgg]
let gmb_n = @m.xdut.xlatn.xm1.msky130_fd_pr__nfet_01v8[gmbs]
let g_source = @m.xdut.xpair.xma.msky130_fd_pr__nfet_01v8[gds]
echo "v_la = $&v(xdut.la)"
echo "gm_n = $&gm_n"
echo "gm_p = $&gm_p"
echo "gds_n = $&gds_n"
echo "gds_p = $&gds_p"
echo "c_drains = $&c_drains"
echo "c_gates = $&c_gates"
echo "v_fa = $&v(xdut.fa)"
echo "gmb_n = $&gmb_n"
echo "g_source = $&g_source"
.endc
.end
