v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p_ibias lab=IBIAS}
C {opin.sym} -300 40 0 0 {name=p_iota1 lab=IOTA1}
C {opin.sym} -300 80 0 0 {name=p_iota2 lab=IOTA2}
C {opin.sym} -300 120 0 0 {name=p_vcasn lab=VCASN}
C {opin.sym} -300 160 0 0 {name=p_vcasp lab=VCASP}
C {opin.sym} -300 200 0 0 {name=p_vcmfb lab=VCMFB}
C {opin.sym} -300 240 0 0 {name=p_vcmi lab=VCMI}
C {iopin.sym} -300 280 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -300 320 0 0 {name=p_vss lab=VSS}
C {gx_mirror_diode.sym} 0 0 0 0 {name=xpa cell=bias_mirror_pd}
C {lab_pin.sym} -60 -60 0 0 {name=l_xpa_dref lab=IBIAS}
C {lab_pin.sym} 60 -60 0 1 {name=l_xpa_dout lab=IOTA1}
C {lab_pin.sym} 0 60 0 0 {name=l_xpa_s lab=VDD}
C {lab_pin.sym} 80 60 0 1 {name=l_xpa_b lab=VDD}
C {gx_mirror.sym} 400 0 0 0 {name=xpb cell=bias_mirror_p}
C {lab_pin.sym} 340 -60 0 0 {name=l_xpb_dref lab=ND}
C {lab_pin.sym} 460 -60 0 1 {name=l_xpb_dout lab=IOTA2}
C {lab_pin.sym} 400 -60 0 0 {name=l_xpb_g lab=IBIAS}
C {lab_pin.sym} 400 60 0 0 {name=l_xpb_s lab=VDD}
C {lab_pin.sym} 480 60 0 1 {name=l_xpb_b lab=VDD}
C {gx_mirror.sym} 800 0 0 0 {name=xpc cell=bias_mirror_p}
C {lab_pin.sym} 740 -60 0 0 {name=l_xpc_dref lab=VCMI}
C {lab_pin.sym} 860 -60 0 1 {name=l_xpc_dout lab=VCASN}
C {lab_pin.sym} 800 -60 0 0 {name=l_xpc_g lab=IBIAS}
C {lab_pin.sym} 800 60 0 0 {name=l_xpc_s lab=VDD}
C {lab_pin.sym} 880 60 0 1 {name=l_xpc_b lab=VDD}
C {gx_mirror_diode.sym} 1200 0 0 0 {name=xnd cell=bias_mirror_nd}
C {lab_pin.sym} 1140 -60 0 0 {name=l_xnd_dref lab=ND}
C {lab_pin.sym} 1260 -60 0 1 {name=l_xnd_dout lab=VCMFB}
C {lab_pin.sym} 1200 60 0 0 {name=l_xnd_s lab=VSS}
C {lab_pin.sym} 1280 60 0 1 {name=l_xnd_b lab=VSS}
C {gx_mos.sym} 0 300 0 0 {name=xne cell=bias_sink}
C {lab_pin.sym} 20 270 0 1 {name=l_xne_d lab=VCASP}
C {lab_pin.sym} -20 300 0 0 {name=l_xne_g lab=ND}
C {lab_pin.sym} 20 330 0 1 {name=l_xne_s lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l_xne_b lab=VSS}
C {gx_mos.sym} 400 300 0 0 {name=xma cell=bias_pair_rep}
C {lab_pin.sym} 420 270 0 1 {name=l_xma_d lab=VCMI}
C {lab_pin.sym} 380 300 0 0 {name=l_xma_g lab=VCMI}
C {lab_pin.sym} 420 330 0 1 {name=l_xma_s lab=SR}
C {lab_pin.sym} 420 300 0 1 {name=l_xma_b lab=VSS}
C {gx_mos.sym} 800 300 0 0 {name=xmb cell=bias_tail_drop}
C {lab_pin.sym} 820 270 0 1 {name=l_xmb_d lab=SR}
C {lab_pin.sym} 780 300 0 0 {name=l_xmb_g lab=VCMI}
C {lab_pin.sym} 820 330 0 1 {name=l_xmb_s lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l_xmb_b lab=VSS}
C {gx_mos.sym} 1200 300 0 0 {name=xmc cell=bias_casn_rep}
C {lab_pin.sym} 1220 270 0 1 {name=l_xmc_d lab=VCASN}
C {lab_pin.sym} 1180 300 0 0 {name=l_xmc_g lab=VCASN}
C {lab_pin.sym} 1220 330 0 1 {name=l_xmc_s lab=XR}
C {lab_pin.sym} 1220 300 0 1 {name=l_xmc_b lab=VSS}
C {gx_mos.sym} 0 600 0 0 {name=xme cell=bias_casn_drop}
C {lab_pin.sym} 20 570 0 1 {name=l_xme_d lab=XR}
C {lab_pin.sym} -20 600 0 0 {name=l_xme_g lab=VCASN}
C {lab_pin.sym} 20 630 0 1 {name=l_xme_s lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l_xme_b lab=VSS}
C {gx_mos.sym} 400 600 0 0 {name=xmf cell=bias_load_drop}
C {lab_pin.sym} 420 570 0 1 {name=l_xmf_d lab=YP}
C {lab_pin.sym} 380 600 0 0 {name=l_xmf_g lab=VCASP}
C {lab_pin.sym} 420 630 0 1 {name=l_xmf_s lab=VDD}
C {lab_pin.sym} 420 600 0 1 {name=l_xmf_b lab=VDD}
C {gx_mos.sym} 800 600 0 0 {name=xmg cell=bias_casp_rep}
C {lab_pin.sym} 820 570 0 1 {name=l_xmg_d lab=VCASP}
C {lab_pin.sym} 780 600 0 0 {name=l_xmg_g lab=VCASP}
C {lab_pin.sym} 820 630 0 1 {name=l_xmg_s lab=YP}
C {lab_pin.sym} 820 600 0 1 {name=l_xmg_b lab=VDD}
C {gx_mos.sym} 1200 600 0 0 {name=xr7 cell=bias_load_rep}
C {lab_pin.sym} 1220 570 0 1 {name=l_xr7_d lab=YR}
C {lab_pin.sym} 1180 600 0 0 {name=l_xr7_g lab=VCMFB}
C {lab_pin.sym} 1220 630 0 1 {name=l_xr7_s lab=VDD}
C {lab_pin.sym} 1220 600 0 1 {name=l_xr7_b lab=VDD}
C {gx_mos.sym} 0 900 0 0 {name=xr5 cell=bias_casp_rep}
C {lab_pin.sym} 20 870 0 1 {name=l_xr5_d lab=VCMFB}
C {lab_pin.sym} -20 900 0 0 {name=l_xr5_g lab=VCASP}
C {lab_pin.sym} 20 930 0 1 {name=l_xr5_s lab=YR}
C {lab_pin.sym} 20 900 0 1 {name=l_xr5_b lab=VDD}
