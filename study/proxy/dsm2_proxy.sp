* dsm2 transistor-level cost proxy

* Lines naming sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8 are plain devices, and
* proxy.py gives each of them its own wiring resistors and capacitors. Every lib_ cell is
* taken as extracted from build/signoff/guarix/netlists. Noise sources carry {sigma1} and
* {sigma2}, which proxy.py sets from the corner temperature.

* OTA WITH SWITCHED-CAPACITOR CMFB
* OUTA is the drain of the INA side, so the feedback capacitor of INA goes to OUTA.
.subckt dsm2_ota INA INB OUTA OUTB VBN VBREF VCM PHI1 PHI1B PHI2 PHI2B VDD VSS
Xpair OUTA OUTB INA INB tail VSS lib_diffpair2
Xtail VSS tail VBN VSS VSS lib_mirror

* loads
Xloada1 OUTA cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xloada2 OUTA cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xloadb1 OUTB cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xloadb2 OUTB cmfb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1

* fixed CMFB capacitors
Xcfa cmfb OUTA sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xcfb cmfb OUTB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* switched CMFB capacitors, refreshed to VBREF - VCM in phi1
Xcsa topa bota sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xcsb topb botb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xsw1n topa PHI1 VBREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xsw1p topa PHI1B VBREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xsw2n bota PHI1 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xsw2p bota PHI1B VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xsw3n topb PHI1 VBREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xsw3p topb PHI1B VBREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xsw4n botb PHI1 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xsw4p botb PHI1B VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xsw5n topa PHI2 cmfb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xsw5p topa PHI2B cmfb VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xsw6n bota PHI2 OUTA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xsw6p bota PHI2B OUTA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xsw7n topb PHI2 cmfb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xsw7p topb PHI2B cmfb VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xsw8n botb PHI2 OUTB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xsw8p botb PHI2B OUTB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends dsm2_ota

* MODULATOR
.subckt dsm2_proxy VDD VSS VCM IBIAS CLK INP INN OUT OUTB

* BIAS
* The bench sinks IBIAS from the diode side. VBREF is a copy of the OTA load at the
* same current density, so the CMFB holds the outputs near VCM.
Xbiasp IBIAS nbias IBIAS VDD VDD lib_mirror_p
Xbiasn nbias vbref VSS VSS lib_mirror_diode
Xbref1 vbref vbref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1
Xbref2 vbref vbref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1

* CLOCK GENERATOR
Xckn clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xckp clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15

* phi1 side, high while CLK is high
Xn1a a1 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xn1b a1 phi2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp1a m1 clkb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xp1b a1 phi2 m1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xi1an b1 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xi1ap b1 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xi1bn phi1e b1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xi1bp phi1e b1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xi1cn phi1eb phi1e VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xi1cp phi1eb phi1e VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xi1dn phi1 phi1eb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xi1dp phi1 phi1eb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
Xi1en phi1b phi1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xi1ep phi1b phi1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15

* phi2 side, high while CLK is low
Xn2a a2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xn2b a2 phi1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp2a m2 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xp2b a2 phi1 m2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xi2an b2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xi2ap b2 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xi2bn phi2e b2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xi2bp phi2e b2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xi2cn phi2eb phi2e VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xi2cp phi2eb phi2e VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xi2dn phi2 phi2eb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xi2dp phi2 phi2eb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
Xi2en phi2b phi2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xi2ep phi2b phi2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15

* FIRST INTEGRATOR
Xs1ip INP bot1p phi1 phi1b VDD VSS lib_tgate
Xs1in INN bot1n phi1 phi1b VDD VSS lib_tgate
Xs1dp refp bot1p phi2 phi2b VDD VSS lib_tgate
Xs1dn refn bot1n phi2 phi2b VDD VSS lib_tgate
Xcs1p top1p bot1p sky130_fd_pr__cap_mim_m3_1 w=10.24 l=10.24
Xcs1n top1n bot1n sky130_fd_pr__cap_mim_m3_1 w=10.24 l=10.24
Xt1cp top1p phi1e vcm1p VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xt1cn top1n phi1e vcm1n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xt1sp top1p phi2e sum1p VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xt1sn top1n phi2e sum1n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xci1p sum1p x1p sky130_fd_pr__cap_mim_m3_1 w=41.42 l=41.42
Xci1n sum1n x1n sky130_fd_pr__cap_mim_m3_1 w=41.42 l=41.42
Xota1 sum1p sum1n x1p x1n nbias vbref VCM phi1 phi1b phi2 phi2b VDD VSS dsm2_ota

* kT/C of each sampling branch. It steps in phi2, while the top plate is open, and away
* from the CLK edges because two breakpoints an ulp apart stop the simulator.
Vkt1p vcm1p VCM dc 0 trrandom(2 {tclk} {0.7*tclk} {sigma1} 0)
Vkt1n vcm1n VCM dc 0 trrandom(2 {tclk} {0.7*tclk} {sigma1} 0)

* SECOND INTEGRATOR
Xs2ipn x1p phi1 bot2p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xs2ipp x1p phi1b bot2p VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xs2inn x1n phi1 bot2n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xs2inp x1n phi1b bot2n VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
Xs2dp VCM bot2p phi2 phi2b VDD VSS lib_tgate
Xs2dn VCM bot2n phi2 phi2b VDD VSS lib_tgate
Xcs2p top2p bot2p sky130_fd_pr__cap_mim_m3_1 w=14.55 l=14.55
Xcs2n top2n bot2n sky130_fd_pr__cap_mim_m3_1 w=14.55 l=14.55
Xt2cp top2p phi1e vcm2p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xt2cn top2n phi1e vcm2n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xt2sp top2p phi2e sum2p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xt2sn top2n phi2e sum2n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xci2p sum2p x2p sky130_fd_pr__cap_mim_m3_1 w=25.31 l=25.31
Xci2n sum2n x2n sky130_fd_pr__cap_mim_m3_1 w=25.31 l=25.31
* reference capacitor of the second integrator, VCM in phi1 and the reference in phi2
Xcr2p top2p botr2p sky130_fd_pr__cap_mim_m3_1 w=5.05 l=5.05
Xcr2n top2n botr2n sky130_fd_pr__cap_mim_m3_1 w=5.05 l=5.05
Xr2cpn botr2p phi1 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xr2cpp botr2p phi1b VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xr2cnn botr2n phi1 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xr2cnp botr2n phi1b VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xr2rpn botr2p phi2 refp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xr2rpp botr2p phi2b refp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xr2rnn botr2n phi2 refn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xr2rnp botr2n phi2b refn VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15

Xota2 sum2p sum2n x2p x2n nbias vbref VCM phi1 phi1b phi2 phi2b VDD VSS dsm2_ota

Vkt2p vcm2p VCM dc 0 trrandom(2 {tclk} {0.7*tclk} {sigma2} 0)
Vkt2n vcm2n VCM dc 0 trrandom(2 {tclk} {0.7*tclk} {sigma2} 0)

* COMPARATOR
* StrongARM, evaluating while phi1e is low. lata falls first when x2p is above x2n.
Xcmt cs phi1eb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xcma fa x2p cs VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xcmb fb x2n cs VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xcna lata latb fa VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xcnb latb lata fb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xcpa lata latb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xcpb latb lata VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xcra lata phi1eb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xcrb latb phi1eb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xcrfa fa phi1eb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xcrfb fb phi1eb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15

* SR latch of two NAND gates, set by lata low
Xsap OUT lata VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xsaq OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xsan OUT lata sa VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xsao sa OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xsbp OUTB latb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xsbq OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xsbn OUTB latb sb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xsbo sb OUT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15

* DAC reference drivers, refp at VDD when OUT is high
Xrpn refp OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xrpp refp OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
Xrnn refn OUT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xrnp refn OUT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
.ends dsm2_proxy
