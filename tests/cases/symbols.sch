v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 40 -30 {lab=mos_D}
N -20 0 -40 0 {lab=mos_G}
N 20 30 40 30 {lab=mos_S}
N 20 0 40 0 {lab=mos_B}
N 380 -60 380 -80 {lab=diffpair_DA}
N 420 -60 420 -80 {lab=diffpair_DB}
N 320 0 300 0 {lab=diffpair_GA}
N 480 0 500 0 {lab=diffpair_GB}
N 400 60 400 80 {lab=diffpair_S}
N 460 60 460 80 {lab=diffpair_B}
N 790 -60 790 -80 {lab=mirror_DREF}
N 910 -60 910 -80 {lab=mirror_DOUT}
N 850 -60 850 -100 {lab=mirror_G}
N 850 60 850 80 {lab=mirror_S}
N 930 60 930 80 {lab=mirror_B}
N 0 390 0 410 {lab=ptap_B}
N 300 390 300 410 {lab=ntap_B}
N 670 350 690 350 {lab=ptap_device_B}
N 620 280 620 260 {lab=ptap_device_D}
N 530 350 510 350 {lab=ptap_device_G}
N 620 420 620 440 {lab=ptap_device_S}
N 1170 350 1190 350 {lab=ntap_device_B}
N 1120 280 1120 260 {lab=ntap_device_D}
N 1030 350 1010 350 {lab=ntap_device_G}
N 1120 420 1120 440 {lab=ntap_device_S}
C {gx_mos.sym} 0 0 0 0 {name=xmos cell=test_mos}
C {gx_diffpair.sym} 400 0 0 0 {name=xdiffpair cell=lib_diffpair}
C {gx_mirror.sym} 850 0 0 0 {name=xmirror cell=lib_mirror}
C {gx_ring_ptap.sym} 0 350 0 0 {name=xptap cell=test_ring_ptap}
C {gx_ring_ntap.sym} 300 350 0 0 {name=xntap cell=test_ring_ntap}
C {gx_ring_ptap_device.sym} 600 350 0 0 {name=xptap_device cell=lib_ring_ptap}
C {gx_ring_ntap_device.sym} 1100 350 0 0 {name=xntap_device cell=lib_ring_ntap}
C {lab_pin.sym} 40 -30 0 1 {name=l1 sig_type=std_logic lab=mos_D}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=mos_G}
C {lab_pin.sym} 40 30 0 1 {name=l3 sig_type=std_logic lab=mos_S}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=mos_B}
C {lab_pin.sym} 380 -80 0 0 {name=l5 sig_type=std_logic lab=diffpair_DA}
C {lab_pin.sym} 420 -80 0 1 {name=l6 sig_type=std_logic lab=diffpair_DB}
C {lab_pin.sym} 300 0 0 0 {name=l7 sig_type=std_logic lab=diffpair_GA}
C {lab_pin.sym} 500 0 0 1 {name=l8 sig_type=std_logic lab=diffpair_GB}
C {lab_pin.sym} 400 80 0 0 {name=l9 sig_type=std_logic lab=diffpair_S}
C {lab_pin.sym} 460 80 0 1 {name=l10 sig_type=std_logic lab=diffpair_B}
C {lab_pin.sym} 790 -80 0 0 {name=l11 sig_type=std_logic lab=mirror_DREF}
C {lab_pin.sym} 910 -80 0 1 {name=l12 sig_type=std_logic lab=mirror_DOUT}
C {lab_pin.sym} 850 -100 0 1 {name=l13 sig_type=std_logic lab=mirror_G}
C {lab_pin.sym} 850 80 0 0 {name=l14 sig_type=std_logic lab=mirror_S}
C {lab_pin.sym} 930 80 0 1 {name=l15 sig_type=std_logic lab=mirror_B}
C {lab_pin.sym} 0 410 0 1 {name=l16 sig_type=std_logic lab=ptap_B}
C {lab_pin.sym} 300 410 0 1 {name=l17 sig_type=std_logic lab=ntap_B}
C {lab_pin.sym} 690 350 0 1 {name=l18 sig_type=std_logic lab=ptap_device_B}
C {lab_pin.sym} 620 260 0 1 {name=l19 sig_type=std_logic lab=ptap_device_D}
C {lab_pin.sym} 510 350 0 0 {name=l20 sig_type=std_logic lab=ptap_device_G}
C {lab_pin.sym} 620 440 0 1 {name=l21 sig_type=std_logic lab=ptap_device_S}
C {lab_pin.sym} 1190 350 0 1 {name=l22 sig_type=std_logic lab=ntap_device_B}
C {lab_pin.sym} 1120 260 0 1 {name=l23 sig_type=std_logic lab=ntap_device_D}
C {lab_pin.sym} 1010 350 0 0 {name=l24 sig_type=std_logic lab=ntap_device_G}
C {lab_pin.sym} 1120 440 0 1 {name=l25 sig_type=std_logic lab=ntap_device_S}
N 790 640 790 620 {lab=mirror_diode_DREF}
N 910 640 910 620 {lab=mirror_diode_DOUT}
N 850 760 850 780 {lab=mirror_diode_S}
N 930 760 930 780 {lab=mirror_diode_B}
C {gx_mirror_diode.sym} 850 700 0 0 {name=xmirror_diode cell=test_mirror_diode}
C {lab_pin.sym} 790 620 3 0 {name=l90 sig_type=std_logic lab=mirror_diode_DREF}
C {lab_pin.sym} 910 620 3 0 {name=l91 sig_type=std_logic lab=mirror_diode_DOUT}
C {lab_pin.sym} 850 780 1 0 {name=l92 sig_type=std_logic lab=mirror_diode_S}
C {lab_pin.sym} 930 780 1 0 {name=l93 sig_type=std_logic lab=mirror_diode_B}
C {gx_tgate.sym} 200 1000 0 0 {name=xtgate cell=lib_tgate}
N 140 1000 120 1000 {lab=tgate_A}
C {lab_pin.sym} 120 1000 0 0 {name=l94 sig_type=std_logic lab=tgate_A}
N 260 1000 280 1000 {lab=tgate_Z}
C {lab_pin.sym} 280 1000 0 1 {name=l95 sig_type=std_logic lab=tgate_Z}
N 200 950 200 930 {lab=tgate_EN}
C {lab_pin.sym} 200 930 0 1 {name=l96 sig_type=std_logic lab=tgate_EN}
N 200 1050 200 1070 {lab=tgate_ENB}
C {lab_pin.sym} 200 1070 0 1 {name=l97 sig_type=std_logic lab=tgate_ENB}
N 240 950 240 930 {lab=tgate_VDD}
C {lab_pin.sym} 240 930 0 1 {name=l98 sig_type=std_logic lab=tgate_VDD}
N 240 1050 240 1070 {lab=tgate_VSS}
C {lab_pin.sym} 240 1070 0 1 {name=l99 sig_type=std_logic lab=tgate_VSS}
C {gx_caparray.sym} 600 1000 0 0 {name=xcaparray cell=lib_caparray}
N 570 950 570 930 {lab=caparray_TOP1}
C {lab_pin.sym} 570 930 0 1 {name=l100 sig_type=std_logic lab=caparray_TOP1}
N 570 1050 570 1070 {lab=caparray_BOT1}
C {lab_pin.sym} 570 1070 0 1 {name=l101 sig_type=std_logic lab=caparray_BOT1}
N 630 950 630 930 {lab=caparray_TOP2}
C {lab_pin.sym} 630 930 0 1 {name=l102 sig_type=std_logic lab=caparray_TOP2}
N 630 1050 630 1070 {lab=caparray_BOT2}
C {lab_pin.sym} 630 1070 0 1 {name=l103 sig_type=std_logic lab=caparray_BOT2}
N 690 1010 710 1010 {lab=caparray_B}
C {lab_pin.sym} 710 1010 0 1 {name=l104 sig_type=std_logic lab=caparray_B}
C {gx_caparray3.sym} 1000 1000 0 0 {name=xcaparray3 cell=test_caparray3}
N 940 950 920 950 {lab=caparray3_TOP1}
C {lab_pin.sym} 920 950 0 0 {name=l105 sig_type=std_logic lab=caparray3_TOP1}
N 940 1050 920 1050 {lab=caparray3_BOT1}
C {lab_pin.sym} 920 1050 0 0 {name=l106 sig_type=std_logic lab=caparray3_BOT1}
N 1000 950 1000 930 {lab=caparray3_TOP2}
C {lab_pin.sym} 1000 930 0 1 {name=l107 sig_type=std_logic lab=caparray3_TOP2}
N 1000 1050 1000 1070 {lab=caparray3_BOT2}
C {lab_pin.sym} 1000 1070 0 1 {name=l108 sig_type=std_logic lab=caparray3_BOT2}
N 1060 950 1080 950 {lab=caparray3_TOP3}
C {lab_pin.sym} 1080 950 0 1 {name=l109 sig_type=std_logic lab=caparray3_TOP3}
N 1060 1050 1080 1050 {lab=caparray3_BOT3}
C {lab_pin.sym} 1080 1050 0 1 {name=l110 sig_type=std_logic lab=caparray3_BOT3}
N 1120 1010 1140 1010 {lab=caparray3_B}
C {lab_pin.sym} 1140 1010 0 1 {name=l111 sig_type=std_logic lab=caparray3_B}
