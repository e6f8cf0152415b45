v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p_inp lab=INP}
C {ipin.sym} -300 40 0 0 {name=p_inn lab=INN}
C {opin.sym} -300 80 0 0 {name=p_outp lab=OUTP}
C {opin.sym} -300 120 0 0 {name=p_outn lab=OUTN}
C {ipin.sym} -300 160 0 0 {name=p_ibias lab=IBIAS}
C {ipin.sym} -300 200 0 0 {name=p_vcasn lab=VCASN}
C {ipin.sym} -300 240 0 0 {name=p_vcasp lab=VCASP}
C {ipin.sym} -300 280 0 0 {name=p_vcmfb lab=VCMFB}
C {ipin.sym} -300 320 0 0 {name=p_vcm lab=VCM}
C {iopin.sym} -300 360 0 0 {name=p_cmc lab=CMC}
C {ipin.sym} -300 400 0 0 {name=p_p1 lab=P1}
C {ipin.sym} -300 440 0 0 {name=p_p1b lab=P1B}
C {ipin.sym} -300 480 0 0 {name=p_p2 lab=P2}
C {ipin.sym} -300 520 0 0 {name=p_p2b lab=P2B}
C {iopin.sym} -300 560 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -300 600 0 0 {name=p_vss lab=VSS}
C {gx_diffpair.sym} 0 0 0 0 {name=xpair cell=ota_pair}
C {lab_pin.sym} -20 -60 0 0 {name=l_xpair_da lab=X1}
C {lab_pin.sym} 20 -60 0 1 {name=l_xpair_db lab=X2}
C {lab_pin.sym} -80 0 0 0 {name=l_xpair_ga lab=INP}
C {lab_pin.sym} 80 0 0 1 {name=l_xpair_gb lab=INN}
C {lab_pin.sym} 0 60 0 0 {name=l_xpair_s lab=TAIL}
C {lab_pin.sym} 60 60 0 1 {name=l_xpair_b lab=VSS}
C {gx_mirror_diode.sym} 400 0 0 0 {name=xtail cell=ota_tail}
C {lab_pin.sym} 340 -60 0 0 {name=l_xtail_dref lab=IBIAS}
C {lab_pin.sym} 460 -60 0 1 {name=l_xtail_dout lab=TAIL}
C {lab_pin.sym} 400 60 0 0 {name=l_xtail_s lab=VSS}
C {lab_pin.sym} 480 60 0 1 {name=l_xtail_b lab=VSS}
C {gx_shared_ring.sym} 800 0 0 0 {name=xcasn cell=ota_casn}
C {lab_pin.sym} 780 -60 0 0 {name=l_xcasn_d1 lab=OUTN}
C {lab_pin.sym} 720 0 0 0 {name=l_xcasn_g1 lab=VCASN}
C {lab_pin.sym} 780 60 0 0 {name=l_xcasn_s1 lab=X1}
C {lab_pin.sym} 820 -60 0 1 {name=l_xcasn_d2 lab=OUTP}
C {lab_pin.sym} 880 0 0 1 {name=l_xcasn_g2 lab=VCASN}
C {lab_pin.sym} 820 60 0 1 {name=l_xcasn_s2 lab=X2}
C {lab_pin.sym} 800 60 0 0 {name=l_xcasn_b lab=VSS}
C {gx_shared_ring.sym} 1200 0 0 0 {name=xcasp cell=ota_casp}
C {lab_pin.sym} 1180 -60 0 0 {name=l_xcasp_d1 lab=OUTN}
C {lab_pin.sym} 1120 0 0 0 {name=l_xcasp_g1 lab=VCASP}
C {lab_pin.sym} 1180 60 0 0 {name=l_xcasp_s1 lab=Y1}
C {lab_pin.sym} 1220 -60 0 1 {name=l_xcasp_d2 lab=OUTP}
C {lab_pin.sym} 1280 0 0 1 {name=l_xcasp_g2 lab=VCASP}
C {lab_pin.sym} 1220 60 0 1 {name=l_xcasp_s2 lab=Y2}
C {lab_pin.sym} 1200 60 0 0 {name=l_xcasp_b lab=VDD}
C {gx_diffpair.sym} 0 300 0 0 {name=xload cell=ota_load}
C {lab_pin.sym} -20 240 0 0 {name=l_xload_da lab=Y1}
C {lab_pin.sym} 20 240 0 1 {name=l_xload_db lab=Y2}
C {lab_pin.sym} -80 300 0 0 {name=l_xload_ga lab=CMC}
C {lab_pin.sym} 80 300 0 1 {name=l_xload_gb lab=CMC}
C {lab_pin.sym} 0 360 0 0 {name=l_xload_s lab=VDD}
C {lab_pin.sym} 60 360 0 1 {name=l_xload_b lab=VDD}
C {gx_caparray4.sym} 400 300 0 0 {name=xcaps cell=ota_cmfb_caps}
C {lab_pin.sym} 310 250 0 0 {name=l_xcaps_top1 lab=CMC}
C {lab_pin.sym} 310 350 0 0 {name=l_xcaps_bot1 lab=OUTP}
C {lab_pin.sym} 370 250 0 0 {name=l_xcaps_top2 lab=CMC}
C {lab_pin.sym} 370 350 0 0 {name=l_xcaps_bot2 lab=OUTN}
C {lab_pin.sym} 430 250 0 1 {name=l_xcaps_top3 lab=SP_T}
C {lab_pin.sym} 430 350 0 1 {name=l_xcaps_bot3 lab=SP_B}
C {lab_pin.sym} 490 250 0 1 {name=l_xcaps_top4 lab=SN_T}
C {lab_pin.sym} 490 350 0 1 {name=l_xcaps_bot4 lab=SN_B}
C {lab_pin.sym} 550 310 0 1 {name=l_xcaps_b lab=VSS}
C {gx_tgate.sym} 800 300 0 0 {name=xs1 cell=ota_switch}
C {lab_pin.sym} 740 300 0 0 {name=l_xs1_a lab=SP_B}
C {lab_pin.sym} 860 300 0 1 {name=l_xs1_z lab=VCM}
C {lab_pin.sym} 800 250 0 0 {name=l_xs1_en lab=P1}
C {lab_pin.sym} 800 350 0 0 {name=l_xs1_enb lab=P1B}
C {lab_pin.sym} 840 250 0 1 {name=l_xs1_vdd lab=VDD}
C {lab_pin.sym} 840 350 0 1 {name=l_xs1_vss lab=VSS}
C {gx_tgate.sym} 1200 300 0 0 {name=xs2 cell=ota_switch}
C {lab_pin.sym} 1140 300 0 0 {name=l_xs2_a lab=SP_T}
C {lab_pin.sym} 1260 300 0 1 {name=l_xs2_z lab=VCMFB}
C {lab_pin.sym} 1200 250 0 0 {name=l_xs2_en lab=P1}
C {lab_pin.sym} 1200 350 0 0 {name=l_xs2_enb lab=P1B}
C {lab_pin.sym} 1240 250 0 1 {name=l_xs2_vdd lab=VDD}
C {lab_pin.sym} 1240 350 0 1 {name=l_xs2_vss lab=VSS}
C {gx_tgate.sym} 0 600 0 0 {name=xs3 cell=ota_switch}
C {lab_pin.sym} -60 600 0 0 {name=l_xs3_a lab=SP_B}
C {lab_pin.sym} 60 600 0 1 {name=l_xs3_z lab=OUTP}
C {lab_pin.sym} 0 550 0 0 {name=l_xs3_en lab=P2}
C {lab_pin.sym} 0 650 0 0 {name=l_xs3_enb lab=P2B}
C {lab_pin.sym} 40 550 0 1 {name=l_xs3_vdd lab=VDD}
C {lab_pin.sym} 40 650 0 1 {name=l_xs3_vss lab=VSS}
C {gx_tgate.sym} 400 600 0 0 {name=xs4 cell=ota_switch}
C {lab_pin.sym} 340 600 0 0 {name=l_xs4_a lab=SP_T}
C {lab_pin.sym} 460 600 0 1 {name=l_xs4_z lab=CMC}
C {lab_pin.sym} 400 550 0 0 {name=l_xs4_en lab=P2}
C {lab_pin.sym} 400 650 0 0 {name=l_xs4_enb lab=P2B}
C {lab_pin.sym} 440 550 0 1 {name=l_xs4_vdd lab=VDD}
C {lab_pin.sym} 440 650 0 1 {name=l_xs4_vss lab=VSS}
C {gx_tgate.sym} 800 600 0 0 {name=xs5 cell=ota_switch}
C {lab_pin.sym} 740 600 0 0 {name=l_xs5_a lab=SN_B}
C {lab_pin.sym} 860 600 0 1 {name=l_xs5_z lab=VCM}
C {lab_pin.sym} 800 550 0 0 {name=l_xs5_en lab=P1}
C {lab_pin.sym} 800 650 0 0 {name=l_xs5_enb lab=P1B}
C {lab_pin.sym} 840 550 0 1 {name=l_xs5_vdd lab=VDD}
C {lab_pin.sym} 840 650 0 1 {name=l_xs5_vss lab=VSS}
C {gx_tgate.sym} 1200 600 0 0 {name=xs6 cell=ota_switch}
C {lab_pin.sym} 1140 600 0 0 {name=l_xs6_a lab=SN_T}
C {lab_pin.sym} 1260 600 0 1 {name=l_xs6_z lab=VCMFB}
C {lab_pin.sym} 1200 550 0 0 {name=l_xs6_en lab=P1}
C {lab_pin.sym} 1200 650 0 0 {name=l_xs6_enb lab=P1B}
C {lab_pin.sym} 1240 550 0 1 {name=l_xs6_vdd lab=VDD}
C {lab_pin.sym} 1240 650 0 1 {name=l_xs6_vss lab=VSS}
C {gx_tgate.sym} 0 900 0 0 {name=xs7 cell=ota_switch}
C {lab_pin.sym} -60 900 0 0 {name=l_xs7_a lab=SN_B}
C {lab_pin.sym} 60 900 0 1 {name=l_xs7_z lab=OUTN}
C {lab_pin.sym} 0 850 0 0 {name=l_xs7_en lab=P2}
C {lab_pin.sym} 0 950 0 0 {name=l_xs7_enb lab=P2B}
C {lab_pin.sym} 40 850 0 1 {name=l_xs7_vdd lab=VDD}
C {lab_pin.sym} 40 950 0 1 {name=l_xs7_vss lab=VSS}
C {gx_tgate.sym} 400 900 0 0 {name=xs8 cell=ota_switch}
C {lab_pin.sym} 340 900 0 0 {name=l_xs8_a lab=SN_T}
C {lab_pin.sym} 460 900 0 1 {name=l_xs8_z lab=CMC}
C {lab_pin.sym} 400 850 0 0 {name=l_xs8_en lab=P2}
C {lab_pin.sym} 400 950 0 0 {name=l_xs8_enb lab=P2B}
C {lab_pin.sym} 440 850 0 1 {name=l_xs8_vdd lab=VDD}
C {lab_pin.sym} 440 950 0 1 {name=l_xs8_vss lab=VSS}
