v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p_inp lab=INP}
C {ipin.sym} -300 40 0 0 {name=p_inn lab=INN}
C {ipin.sym} -300 80 0 0 {name=p_clk lab=CLK}
C {opin.sym} -300 120 0 0 {name=p_d lab=D}
C {opin.sym} -300 160 0 0 {name=p_db lab=DB}
C {iopin.sym} -300 200 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p_vss lab=VSS}
C {gx_mos.sym} 0 0 0 0 {name=xtail cell=comparator_tail}
C {lab_pin.sym} 20 -30 0 1 {name=l_xtail_d lab=CS}
C {lab_pin.sym} -20 0 0 0 {name=l_xtail_g lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l_xtail_s lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l_xtail_b lab=VSS}
C {gx_diffpair.sym} 400 0 0 0 {name=xpair cell=comparator_pair}
C {lab_pin.sym} 380 -60 0 0 {name=l_xpair_da lab=FA}
C {lab_pin.sym} 420 -60 0 1 {name=l_xpair_db lab=FB}
C {lab_pin.sym} 320 0 0 0 {name=l_xpair_ga lab=INP}
C {lab_pin.sym} 480 0 0 1 {name=l_xpair_gb lab=INN}
C {lab_pin.sym} 400 60 0 0 {name=l_xpair_s lab=CS}
C {lab_pin.sym} 460 60 0 1 {name=l_xpair_b lab=VSS}
C {gx_shared_ring.sym} 800 0 0 0 {name=xlatn cell=comparator_latn}
C {lab_pin.sym} 780 -60 0 0 {name=l_xlatn_d1 lab=LA}
C {lab_pin.sym} 720 0 0 0 {name=l_xlatn_g1 lab=LB}
C {lab_pin.sym} 780 60 0 0 {name=l_xlatn_s1 lab=FA}
C {lab_pin.sym} 820 -60 0 1 {name=l_xlatn_d2 lab=LB}
C {lab_pin.sym} 880 0 0 1 {name=l_xlatn_g2 lab=LA}
C {lab_pin.sym} 820 60 0 1 {name=l_xlatn_s2 lab=FB}
C {lab_pin.sym} 800 60 0 0 {name=l_xlatn_b lab=VSS}
C {gx_diffpair.sym} 1200 0 0 0 {name=xlatp cell=comparator_latp}
C {lab_pin.sym} 1180 -60 0 0 {name=l_xlatp_da lab=LA}
C {lab_pin.sym} 1220 -60 0 1 {name=l_xlatp_db lab=LB}
C {lab_pin.sym} 1120 0 0 0 {name=l_xlatp_ga lab=LB}
C {lab_pin.sym} 1280 0 0 1 {name=l_xlatp_gb lab=LA}
C {lab_pin.sym} 1200 60 0 0 {name=l_xlatp_s lab=VDD}
C {lab_pin.sym} 1260 60 0 1 {name=l_xlatp_b lab=VDD}
C {gx_shared_ring.sym} 0 300 0 0 {name=xrl cell=comparator_reset}
C {lab_pin.sym} -20 240 0 0 {name=l_xrl_d1 lab=LA}
C {lab_pin.sym} -80 300 0 0 {name=l_xrl_g1 lab=CLK}
C {lab_pin.sym} -20 360 0 0 {name=l_xrl_s1 lab=VDD}
C {lab_pin.sym} 20 240 0 1 {name=l_xrl_d2 lab=LB}
C {lab_pin.sym} 80 300 0 1 {name=l_xrl_g2 lab=CLK}
C {lab_pin.sym} 20 360 0 1 {name=l_xrl_s2 lab=VDD}
C {lab_pin.sym} 0 360 0 0 {name=l_xrl_b lab=VDD}
C {gx_shared_ring.sym} 400 300 0 0 {name=xrf cell=comparator_reset}
C {lab_pin.sym} 380 240 0 0 {name=l_xrf_d1 lab=FA}
C {lab_pin.sym} 320 300 0 0 {name=l_xrf_g1 lab=CLK}
C {lab_pin.sym} 380 360 0 0 {name=l_xrf_s1 lab=VDD}
C {lab_pin.sym} 420 240 0 1 {name=l_xrf_d2 lab=FB}
C {lab_pin.sym} 480 300 0 1 {name=l_xrf_g2 lab=CLK}
C {lab_pin.sym} 420 360 0 1 {name=l_xrf_s2 lab=VDD}
C {lab_pin.sym} 400 360 0 0 {name=l_xrf_b lab=VDD}
C {gx_shared_ring.sym} 800 300 0 0 {name=xbufn cell=comparator_bufn}
C {lab_pin.sym} 780 240 0 0 {name=l_xbufn_d1 lab=SA}
C {lab_pin.sym} 720 300 0 0 {name=l_xbufn_g1 lab=LA}
C {lab_pin.sym} 780 360 0 0 {name=l_xbufn_s1 lab=VSS}
C {lab_pin.sym} 820 240 0 1 {name=l_xbufn_d2 lab=RA}
C {lab_pin.sym} 880 300 0 1 {name=l_xbufn_g2 lab=LB}
C {lab_pin.sym} 820 360 0 1 {name=l_xbufn_s2 lab=VSS}
C {lab_pin.sym} 800 360 0 0 {name=l_xbufn_b lab=VSS}
C {gx_shared_ring.sym} 1200 300 0 0 {name=xbufp cell=comparator_bufp}
C {lab_pin.sym} 1180 240 0 0 {name=l_xbufp_d1 lab=SA}
C {lab_pin.sym} 1120 300 0 0 {name=l_xbufp_g1 lab=LA}
C {lab_pin.sym} 1180 360 0 0 {name=l_xbufp_s1 lab=VDD}
C {lab_pin.sym} 1220 240 0 1 {name=l_xbufp_d2 lab=RA}
C {lab_pin.sym} 1280 300 0 1 {name=l_xbufp_g2 lab=LB}
C {lab_pin.sym} 1220 360 0 1 {name=l_xbufp_s2 lab=VDD}
C {lab_pin.sym} 1200 360 0 0 {name=l_xbufp_b lab=VDD}
C {gx_shared_ring.sym} 0 600 0 0 {name=xnorn1 cell=comparator_norn}
C {lab_pin.sym} -20 540 0 0 {name=l_xnorn1_d1 lab=D}
C {lab_pin.sym} -80 600 0 0 {name=l_xnorn1_g1 lab=RA}
C {lab_pin.sym} -20 660 0 0 {name=l_xnorn1_s1 lab=VSS}
C {lab_pin.sym} 20 540 0 1 {name=l_xnorn1_d2 lab=D}
C {lab_pin.sym} 80 600 0 1 {name=l_xnorn1_g2 lab=DB}
C {lab_pin.sym} 20 660 0 1 {name=l_xnorn1_s2 lab=VSS}
C {lab_pin.sym} 0 660 0 0 {name=l_xnorn1_b lab=VSS}
C {gx_shared_ring.sym} 400 600 0 0 {name=xnorp1 cell=comparator_norp}
C {lab_pin.sym} 380 540 0 0 {name=l_xnorp1_d1 lab=M1}
C {lab_pin.sym} 320 600 0 0 {name=l_xnorp1_g1 lab=RA}
C {lab_pin.sym} 380 660 0 0 {name=l_xnorp1_s1 lab=VDD}
C {lab_pin.sym} 420 540 0 1 {name=l_xnorp1_d2 lab=D}
C {lab_pin.sym} 480 600 0 1 {name=l_xnorp1_g2 lab=DB}
C {lab_pin.sym} 420 660 0 1 {name=l_xnorp1_s2 lab=M1}
C {lab_pin.sym} 400 660 0 0 {name=l_xnorp1_b lab=VDD}
C {gx_shared_ring.sym} 800 600 0 0 {name=xnorn2 cell=comparator_norn}
C {lab_pin.sym} 780 540 0 0 {name=l_xnorn2_d1 lab=DB}
C {lab_pin.sym} 720 600 0 0 {name=l_xnorn2_g1 lab=SA}
C {lab_pin.sym} 780 660 0 0 {name=l_xnorn2_s1 lab=VSS}
C {lab_pin.sym} 820 540 0 1 {name=l_xnorn2_d2 lab=DB}
C {lab_pin.sym} 880 600 0 1 {name=l_xnorn2_g2 lab=D}
C {lab_pin.sym} 820 660 0 1 {name=l_xnorn2_s2 lab=VSS}
C {lab_pin.sym} 800 660 0 0 {name=l_xnorn2_b lab=VSS}
C {gx_shared_ring.sym} 1200 600 0 0 {name=xnorp2 cell=comparator_norp}
C {lab_pin.sym} 1180 540 0 0 {name=l_xnorp2_d1 lab=M2}
C {lab_pin.sym} 1120 600 0 0 {name=l_xnorp2_g1 lab=SA}
C {lab_pin.sym} 1180 660 0 0 {name=l_xnorp2_s1 lab=VDD}
C {lab_pin.sym} 1220 540 0 1 {name=l_xnorp2_d2 lab=DB}
C {lab_pin.sym} 1280 600 0 1 {name=l_xnorp2_g2 lab=D}
C {lab_pin.sym} 1220 660 0 1 {name=l_xnorp2_s2 lab=M2}
C {lab_pin.sym} 1200 660 0 0 {name=l_xnorp2_b lab=VDD}
