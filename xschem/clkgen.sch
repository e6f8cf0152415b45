v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p_clk lab=CLK}
C {opin.sym} -300 40 0 0 {name=p_phi1 lab=PHI1}
C {opin.sym} -300 80 0 0 {name=p_phi1b lab=PHI1B}
C {opin.sym} -300 120 0 0 {name=p_phi1e lab=PHI1E}
C {opin.sym} -300 160 0 0 {name=p_phi1eb lab=PHI1EB}
C {opin.sym} -300 200 0 0 {name=p_phi2 lab=PHI2}
C {opin.sym} -300 240 0 0 {name=p_phi2b lab=PHI2B}
C {opin.sym} -300 280 0 0 {name=p_phi2e lab=PHI2E}
C {opin.sym} -300 320 0 0 {name=p_phi2eb lab=PHI2EB}
C {iopin.sym} -300 360 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -300 400 0 0 {name=p_vss lab=VSS}
C {gx_mos.sym} 0 0 0 0 {name=xclkn cell=clkgen_clkn}
C {lab_pin.sym} 20 -30 0 1 {name=l_xclkn_d lab=CLKB}
C {lab_pin.sym} -20 0 0 0 {name=l_xclkn_g lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l_xclkn_s lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l_xclkn_b lab=VSS}
C {gx_mos.sym} 400 0 0 0 {name=xclkp cell=clkgen_clkp}
C {lab_pin.sym} 420 -30 0 1 {name=l_xclkp_d lab=CLKB}
C {lab_pin.sym} 380 0 0 0 {name=l_xclkp_g lab=CLK}
C {lab_pin.sym} 420 30 0 1 {name=l_xclkp_s lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l_xclkp_b lab=VDD}
C {gx_shared_ring.sym} 800 0 0 0 {name=xnor1n cell=clkgen_norn}
C {lab_pin.sym} 780 -60 0 0 {name=l_xnor1n_d1 lab=A1}
C {lab_pin.sym} 720 0 0 0 {name=l_xnor1n_g1 lab=CLKB}
C {lab_pin.sym} 780 60 0 0 {name=l_xnor1n_s1 lab=VSS}
C {lab_pin.sym} 820 -60 0 1 {name=l_xnor1n_d2 lab=A1}
C {lab_pin.sym} 880 0 0 1 {name=l_xnor1n_g2 lab=PHI2}
C {lab_pin.sym} 820 60 0 1 {name=l_xnor1n_s2 lab=VSS}
C {lab_pin.sym} 800 60 0 0 {name=l_xnor1n_b lab=VSS}
C {gx_shared_ring.sym} 1200 0 0 0 {name=xnor1p cell=clkgen_norp}
C {lab_pin.sym} 1180 -60 0 0 {name=l_xnor1p_d1 lab=M1}
C {lab_pin.sym} 1120 0 0 0 {name=l_xnor1p_g1 lab=CLKB}
C {lab_pin.sym} 1180 60 0 0 {name=l_xnor1p_s1 lab=VDD}
C {lab_pin.sym} 1220 -60 0 1 {name=l_xnor1p_d2 lab=A1}
C {lab_pin.sym} 1280 0 0 1 {name=l_xnor1p_g2 lab=PHI2}
C {lab_pin.sym} 1220 60 0 1 {name=l_xnor1p_s2 lab=M1}
C {lab_pin.sym} 1200 60 0 0 {name=l_xnor1p_b lab=VDD}
C {gx_shared_ring.sym} 0 300 0 0 {name=xdly1n cell=clkgen_dlyn}
C {lab_pin.sym} -20 240 0 0 {name=l_xdly1n_d1 lab=B1}
C {lab_pin.sym} -80 300 0 0 {name=l_xdly1n_g1 lab=A1}
C {lab_pin.sym} -20 360 0 0 {name=l_xdly1n_s1 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l_xdly1n_d2 lab=C1}
C {lab_pin.sym} 80 300 0 1 {name=l_xdly1n_g2 lab=B1}
C {lab_pin.sym} 20 360 0 1 {name=l_xdly1n_s2 lab=VSS}
C {lab_pin.sym} 0 360 0 0 {name=l_xdly1n_b lab=VSS}
C {gx_shared_ring.sym} 400 300 0 0 {name=xdly1p cell=clkgen_dlyp}
C {lab_pin.sym} 380 240 0 0 {name=l_xdly1p_d1 lab=B1}
C {lab_pin.sym} 320 300 0 0 {name=l_xdly1p_g1 lab=A1}
C {lab_pin.sym} 380 360 0 0 {name=l_xdly1p_s1 lab=VDD}
C {lab_pin.sym} 420 240 0 1 {name=l_xdly1p_d2 lab=C1}
C {lab_pin.sym} 480 300 0 1 {name=l_xdly1p_g2 lab=B1}
C {lab_pin.sym} 420 360 0 1 {name=l_xdly1p_s2 lab=VDD}
C {lab_pin.sym} 400 360 0 0 {name=l_xdly1p_b lab=VDD}
C {gx_shared_ring.sym} 800 300 0 0 {name=xearly1n cell=clkgen_earlyn}
C {lab_pin.sym} 780 240 0 0 {name=l_xearly1n_d1 lab=PHI1EB}
C {lab_pin.sym} 720 300 0 0 {name=l_xearly1n_g1 lab=C1}
C {lab_pin.sym} 780 360 0 0 {name=l_xearly1n_s1 lab=VSS}
C {lab_pin.sym} 820 240 0 1 {name=l_xearly1n_d2 lab=PHI1E}
C {lab_pin.sym} 880 300 0 1 {name=l_xearly1n_g2 lab=PHI1EB}
C {lab_pin.sym} 820 360 0 1 {name=l_xearly1n_s2 lab=VSS}
C {lab_pin.sym} 800 360 0 0 {name=l_xearly1n_b lab=VSS}
C {gx_shared_ring.sym} 1200 300 0 0 {name=xearly1p cell=clkgen_earlyp}
C {lab_pin.sym} 1180 240 0 0 {name=l_xearly1p_d1 lab=PHI1EB}
C {lab_pin.sym} 1120 300 0 0 {name=l_xearly1p_g1 lab=C1}
C {lab_pin.sym} 1180 360 0 0 {name=l_xearly1p_s1 lab=VDD}
C {lab_pin.sym} 1220 240 0 1 {name=l_xearly1p_d2 lab=PHI1E}
C {lab_pin.sym} 1280 300 0 1 {name=l_xearly1p_g2 lab=PHI1EB}
C {lab_pin.sym} 1220 360 0 1 {name=l_xearly1p_s2 lab=VDD}
C {lab_pin.sym} 1200 360 0 0 {name=l_xearly1p_b lab=VDD}
C {gx_shared_ring.sym} 0 600 0 0 {name=xskew1n cell=clkgen_skewn}
C {lab_pin.sym} -20 540 0 0 {name=l_xskew1n_d1 lab=K1}
C {lab_pin.sym} -80 600 0 0 {name=l_xskew1n_g1 lab=PHI1E}
C {lab_pin.sym} -20 660 0 0 {name=l_xskew1n_s1 lab=VSS}
C {lab_pin.sym} 20 540 0 1 {name=l_xskew1n_d2 lab=J1}
C {lab_pin.sym} 80 600 0 1 {name=l_xskew1n_g2 lab=K1}
C {lab_pin.sym} 20 660 0 1 {name=l_xskew1n_s2 lab=VSS}
C {lab_pin.sym} 0 660 0 0 {name=l_xskew1n_b lab=VSS}
C {gx_shared_ring.sym} 400 600 0 0 {name=xskew1p cell=clkgen_skewp}
C {lab_pin.sym} 380 540 0 0 {name=l_xskew1p_d1 lab=K1}
C {lab_pin.sym} 320 600 0 0 {name=l_xskew1p_g1 lab=PHI1E}
C {lab_pin.sym} 380 660 0 0 {name=l_xskew1p_s1 lab=VDD}
C {lab_pin.sym} 420 540 0 1 {name=l_xskew1p_d2 lab=J1}
C {lab_pin.sym} 480 600 0 1 {name=l_xskew1p_g2 lab=K1}
C {lab_pin.sym} 420 660 0 1 {name=l_xskew1p_s2 lab=VDD}
C {lab_pin.sym} 400 660 0 0 {name=l_xskew1p_b lab=VDD}
C {gx_shared_ring.sym} 800 600 0 0 {name=xlate1n cell=clkgen_laten}
C {lab_pin.sym} 780 540 0 0 {name=l_xlate1n_d1 lab=PHI1B}
C {lab_pin.sym} 720 600 0 0 {name=l_xlate1n_g1 lab=J1}
C {lab_pin.sym} 780 660 0 0 {name=l_xlate1n_s1 lab=VSS}
C {lab_pin.sym} 820 540 0 1 {name=l_xlate1n_d2 lab=PHI1}
C {lab_pin.sym} 880 600 0 1 {name=l_xlate1n_g2 lab=PHI1B}
C {lab_pin.sym} 820 660 0 1 {name=l_xlate1n_s2 lab=VSS}
C {lab_pin.sym} 800 660 0 0 {name=l_xlate1n_b lab=VSS}
C {gx_shared_ring.sym} 1200 600 0 0 {name=xlate1p cell=clkgen_latep}
C {lab_pin.sym} 1180 540 0 0 {name=l_xlate1p_d1 lab=PHI1B}
C {lab_pin.sym} 1120 600 0 0 {name=l_xlate1p_g1 lab=J1}
C {lab_pin.sym} 1180 660 0 0 {name=l_xlate1p_s1 lab=VDD}
C {lab_pin.sym} 1220 540 0 1 {name=l_xlate1p_d2 lab=PHI1}
C {lab_pin.sym} 1280 600 0 1 {name=l_xlate1p_g2 lab=PHI1B}
C {lab_pin.sym} 1220 660 0 1 {name=l_xlate1p_s2 lab=VDD}
C {lab_pin.sym} 1200 660 0 0 {name=l_xlate1p_b lab=VDD}
C {gx_shared_ring.sym} 0 900 0 0 {name=xnor2n cell=clkgen_norn}
C {lab_pin.sym} -20 840 0 0 {name=l_xnor2n_d1 lab=A2}
C {lab_pin.sym} -80 900 0 0 {name=l_xnor2n_g1 lab=CLK}
C {lab_pin.sym} -20 960 0 0 {name=l_xnor2n_s1 lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=l_xnor2n_d2 lab=A2}
C {lab_pin.sym} 80 900 0 1 {name=l_xnor2n_g2 lab=PHI1}
C {lab_pin.sym} 20 960 0 1 {name=l_xnor2n_s2 lab=VSS}
C {lab_pin.sym} 0 960 0 0 {name=l_xnor2n_b lab=VSS}
C {gx_shared_ring.sym} 400 900 0 0 {name=xnor2p cell=clkgen_norp}
C {lab_pin.sym} 380 840 0 0 {name=l_xnor2p_d1 lab=M2}
C {lab_pin.sym} 320 900 0 0 {name=l_xnor2p_g1 lab=CLK}
C {lab_pin.sym} 380 960 0 0 {name=l_xnor2p_s1 lab=VDD}
C {lab_pin.sym} 420 840 0 1 {name=l_xnor2p_d2 lab=A2}
C {lab_pin.sym} 480 900 0 1 {name=l_xnor2p_g2 lab=PHI1}
C {lab_pin.sym} 420 960 0 1 {name=l_xnor2p_s2 lab=M2}
C {lab_pin.sym} 400 960 0 0 {name=l_xnor2p_b lab=VDD}
C {gx_shared_ring.sym} 800 900 0 0 {name=xdly2n cell=clkgen_dlyn}
C {lab_pin.sym} 780 840 0 0 {name=l_xdly2n_d1 lab=B2}
C {lab_pin.sym} 720 900 0 0 {name=l_xdly2n_g1 lab=A2}
C {lab_pin.sym} 780 960 0 0 {name=l_xdly2n_s1 lab=VSS}
C {lab_pin.sym} 820 840 0 1 {name=l_xdly2n_d2 lab=C2}
C {lab_pin.sym} 880 900 0 1 {name=l_xdly2n_g2 lab=B2}
C {lab_pin.sym} 820 960 0 1 {name=l_xdly2n_s2 lab=VSS}
C {lab_pin.sym} 800 960 0 0 {name=l_xdly2n_b lab=VSS}
C {gx_shared_ring.sym} 1200 900 0 0 {name=xdly2p cell=clkgen_dlyp}
C {lab_pin.sym} 1180 840 0 0 {name=l_xdly2p_d1 lab=B2}
C {lab_pin.sym} 1120 900 0 0 {name=l_xdly2p_g1 lab=A2}
C {lab_pin.sym} 1180 960 0 0 {name=l_xdly2p_s1 lab=VDD}
C {lab_pin.sym} 1220 840 0 1 {name=l_xdly2p_d2 lab=C2}
C {lab_pin.sym} 1280 900 0 1 {name=l_xdly2p_g2 lab=B2}
C {lab_pin.sym} 1220 960 0 1 {name=l_xdly2p_s2 lab=VDD}
C {lab_pin.sym} 1200 960 0 0 {name=l_xdly2p_b lab=VDD}
C {gx_shared_ring.sym} 0 1200 0 0 {name=xearly2n cell=clkgen_earlyn}
C {lab_pin.sym} -20 1140 0 0 {name=l_xearly2n_d1 lab=PHI2EB}
C {lab_pin.sym} -80 1200 0 0 {name=l_xearly2n_g1 lab=C2}
C {lab_pin.sym} -20 1260 0 0 {name=l_xearly2n_s1 lab=VSS}
C {lab_pin.sym} 20 1140 0 1 {name=l_xearly2n_d2 lab=PHI2E}
C {lab_pin.sym} 80 1200 0 1 {name=l_xearly2n_g2 lab=PHI2EB}
C {lab_pin.sym} 20 1260 0 1 {name=l_xearly2n_s2 lab=VSS}
C {lab_pin.sym} 0 1260 0 0 {name=l_xearly2n_b lab=VSS}
C {gx_shared_ring.sym} 400 1200 0 0 {name=xearly2p cell=clkgen_earlyp}
C {lab_pin.sym} 380 1140 0 0 {name=l_xearly2p_d1 lab=PHI2EB}
C {lab_pin.sym} 320 1200 0 0 {name=l_xearly2p_g1 lab=C2}
C {lab_pin.sym} 380 1260 0 0 {name=l_xearly2p_s1 lab=VDD}
C {lab_pin.sym} 420 1140 0 1 {name=l_xearly2p_d2 lab=PHI2E}
C {lab_pin.sym} 480 1200 0 1 {name=l_xearly2p_g2 lab=PHI2EB}
C {lab_pin.sym} 420 1260 0 1 {name=l_xearly2p_s2 lab=VDD}
C {lab_pin.sym} 400 1260 0 0 {name=l_xearly2p_b lab=VDD}
C {gx_shared_ring.sym} 800 1200 0 0 {name=xskew2n cell=clkgen_skewn}
C {lab_pin.sym} 780 1140 0 0 {name=l_xskew2n_d1 lab=K2}
C {lab_pin.sym} 720 1200 0 0 {name=l_xskew2n_g1 lab=PHI2E}
C {lab_pin.sym} 780 1260 0 0 {name=l_xskew2n_s1 lab=VSS}
C {lab_pin.sym} 820 1140 0 1 {name=l_xskew2n_d2 lab=J2}
C {lab_pin.sym} 880 1200 0 1 {name=l_xskew2n_g2 lab=K2}
C {lab_pin.sym} 820 1260 0 1 {name=l_xskew2n_s2 lab=VSS}
C {lab_pin.sym} 800 1260 0 0 {name=l_xskew2n_b lab=VSS}
C {gx_shared_ring.sym} 1200 1200 0 0 {name=xskew2p cell=clkgen_skewp}
C {lab_pin.sym} 1180 1140 0 0 {name=l_xskew2p_d1 lab=K2}
C {lab_pin.sym} 1120 1200 0 0 {name=l_xskew2p_g1 lab=PHI2E}
C {lab_pin.sym} 1180 1260 0 0 {name=l_xskew2p_s1 lab=VDD}
C {lab_pin.sym} 1220 1140 0 1 {name=l_xskew2p_d2 lab=J2}
C {lab_pin.sym} 1280 1200 0 1 {name=l_xskew2p_g2 lab=K2}
C {lab_pin.sym} 1220 1260 0 1 {name=l_xskew2p_s2 lab=VDD}
C {lab_pin.sym} 1200 1260 0 0 {name=l_xskew2p_b lab=VDD}
C {gx_shared_ring.sym} 0 1500 0 0 {name=xlate2n cell=clkgen_laten}
C {lab_pin.sym} -20 1440 0 0 {name=l_xlate2n_d1 lab=PHI2B}
C {lab_pin.sym} -80 1500 0 0 {name=l_xlate2n_g1 lab=J2}
C {lab_pin.sym} -20 1560 0 0 {name=l_xlate2n_s1 lab=VSS}
C {lab_pin.sym} 20 1440 0 1 {name=l_xlate2n_d2 lab=PHI2}
C {lab_pin.sym} 80 1500 0 1 {name=l_xlate2n_g2 lab=PHI2B}
C {lab_pin.sym} 20 1560 0 1 {name=l_xlate2n_s2 lab=VSS}
C {lab_pin.sym} 0 1560 0 0 {name=l_xlate2n_b lab=VSS}
C {gx_shared_ring.sym} 400 1500 0 0 {name=xlate2p cell=clkgen_latep}
C {lab_pin.sym} 380 1440 0 0 {name=l_xlate2p_d1 lab=PHI2B}
C {lab_pin.sym} 320 1500 0 0 {name=l_xlate2p_g1 lab=J2}
C {lab_pin.sym} 380 1560 0 0 {name=l_xlate2p_s1 lab=VDD}
C {lab_pin.sym} 420 1440 0 1 {name=l_xlate2p_d2 lab=PHI2}
C {lab_pin.sym} 480 1500 0 1 {name=l_xlate2p_g2 lab=PHI2B}
C {lab_pin.sym} 420 1560 0 1 {name=l_xlate2p_s2 lab=VDD}
C {lab_pin.sym} 400 1560 0 0 {name=l_xlate2p_b lab=VDD}
