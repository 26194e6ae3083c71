v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 0 {name=p_Q1A_C sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=p_Q1A_B sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 30 0 0 {name=p_Q1A_E sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 0 0 0 {name=p_Q1A_S sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 -30 0 0 {name=p_Q1B_C sig_type=std_logic lab=x1}
C {lab_pin.sym} 180 0 0 0 {name=p_Q1B_B sig_type=std_logic lab=b1}
C {lab_pin.sym} 220 30 0 0 {name=p_Q1B_E sig_type=std_logic lab=e1}
C {lab_pin.sym} 220 0 0 0 {name=p_Q1B_S sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 -30 0 0 {name=p_Q1C_C sig_type=std_logic lab=x1}
C {lab_pin.sym} 380 0 0 0 {name=p_Q1C_B sig_type=std_logic lab=b1}
C {lab_pin.sym} 420 30 0 0 {name=p_Q1C_E sig_type=std_logic lab=e1}
C {lab_pin.sym} 420 0 0 0 {name=p_Q1C_S sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 -30 0 0 {name=p_Q1D_C sig_type=std_logic lab=x1}
C {lab_pin.sym} 580 0 0 0 {name=p_Q1D_B sig_type=std_logic lab=b1}
C {lab_pin.sym} 620 30 0 0 {name=p_Q1D_E sig_type=std_logic lab=e1}
C {lab_pin.sym} 620 0 0 0 {name=p_Q1D_S sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q1E model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 820 -30 0 0 {name=p_Q1E_C sig_type=std_logic lab=x1}
C {lab_pin.sym} 780 0 0 0 {name=p_Q1E_B sig_type=std_logic lab=b1}
C {lab_pin.sym} 820 30 0 0 {name=p_Q1E_E sig_type=std_logic lab=e1}
C {lab_pin.sym} 820 0 0 0 {name=p_Q1E_S sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1020 -30 0 0 {name=p_Q2_C sig_type=std_logic lab=c2}
C {lab_pin.sym} 980 0 0 0 {name=p_Q2_B sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 30 0 0 {name=p_Q2_E sig_type=std_logic lab=x1}
C {lab_pin.sym} 1020 0 0 0 {name=p_Q2_S sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 0 {name=p_Q3_C sig_type=std_logic lab=x3}
C {lab_pin.sym} -20 200 0 0 {name=p_Q3_B sig_type=std_logic lab=b3}
C {lab_pin.sym} 20 230 0 0 {name=p_Q3_E sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=p_Q3_S sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 0 {name=p_Q6_C sig_type=std_logic lab=c3}
C {lab_pin.sym} 180 200 0 0 {name=p_Q6_B sig_type=std_logic lab=b2}
C {lab_pin.sym} 220 230 0 0 {name=p_Q6_E sig_type=std_logic lab=x3}
C {lab_pin.sym} 220 200 0 0 {name=p_Q6_S sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 0 {name=p_Q4_C sig_type=std_logic lab=d4}
C {lab_pin.sym} 380 200 0 0 {name=p_Q4_B sig_type=std_logic lab=d4}
C {lab_pin.sym} 420 230 0 0 {name=p_Q4_E sig_type=std_logic lab=d5}
C {lab_pin.sym} 420 200 0 0 {name=p_Q4_S sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 0 {name=p_Q5_C sig_type=std_logic lab=d5}
C {lab_pin.sym} 580 200 0 0 {name=p_Q5_B sig_type=std_logic lab=d5}
C {lab_pin.sym} 620 230 0 0 {name=p_Q5_E sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=p_Q5_S sig_type=std_logic lab=VSS}
C {sg13g2_pr/inductor.sym} 800 200 0 0 {name=LG m=1 value=1.5118e-09 footprint=1206 device=inductor spiceprefix=X w=8e-06 s=2.1e-06 d=0.000163 nr_r=2}
C {lab_pin.sym} 800 170 0 0 {name=p_LG_p sig_type=std_logic lab=g1}
C {lab_pin.sym} 800 230 0 0 {name=p_LG_m sig_type=std_logic lab=b1}
C {lab_pin.sym} 830 230 0 0 {name=p_LG_XXX sig_type=std_logic lab=VSS}
C {sg13g2_pr/inductor.sym} 1000 200 0 0 {name=LE m=1 value=1.10087e-10 footprint=1206 device=inductor spiceprefix=X w=8e-06 s=2.1e-06 d=5e-05 nr_r=1}
C {lab_pin.sym} 1000 170 0 0 {name=p_LE_p sig_type=std_logic lab=e1}
C {lab_pin.sym} 1000 230 0 0 {name=p_LE_m sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1030 230 0 0 {name=p_LE_XXX sig_type=std_logic lab=VSS}
C {sg13g2_pr/inductor.sym} 0 400 0 0 {name=L1 m=1 value=1.3025e-09 footprint=1206 device=inductor spiceprefix=X w=8e-06 s=2.1e-06 d=0.000143 nr_r=2}
C {lab_pin.sym} 0 370 0 0 {name=p_L1_p sig_type=std_logic lab=vf}
C {lab_pin.sym} 0 430 0 0 {name=p_L1_m sig_type=std_logic lab=c2}
C {lab_pin.sym} 30 430 0 0 {name=p_L1_XXX sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=C2 model=cap_cmim w=4.0045e-05 l=4.0045e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=p_C2_c0 sig_type=std_logic lab=RFIN}
C {lab_pin.sym} 200 430 0 0 {name=p_C2_c1 sig_type=std_logic lab=g1}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CEX model=cap_cmim w=8.335e-06 l=8.335e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=p_CEX_c0 sig_type=std_logic lab=b1}
C {lab_pin.sym} 400 430 0 0 {name=p_CEX_c1 sig_type=std_logic lab=e1}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CBYP model=cap_cmim w=5.1585e-05 l=5.1585e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=p_CBYP_c0 sig_type=std_logic lab=b2}
C {lab_pin.sym} 600 430 0 0 {name=p_CBYP_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=C1 model=cap_cmim w=1.1565e-05 l=1.1565e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=p_C1_c0 sig_type=std_logic lab=c2}
C {lab_pin.sym} 800 430 0 0 {name=p_C1_c1 sig_type=std_logic lab=RFOUT}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CDECA model=cap_cmim w=6.826e-05 l=6.826e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=p_CDECA_c0 sig_type=std_logic lab=vf}
C {lab_pin.sym} 1000 430 0 0 {name=p_CDECA_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CDECB model=cap_cmim w=6.826e-05 l=6.826e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=p_CDECB_c0 sig_type=std_logic lab=vf}
C {lab_pin.sym} 0 630 0 0 {name=p_CDECB_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CDECC model=cap_cmim w=6.826e-05 l=6.826e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=p_CDECC_c0 sig_type=std_logic lab=vf}
C {lab_pin.sym} 200 630 0 0 {name=p_CDECC_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CDECD model=cap_cmim w=6.826e-05 l=6.826e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=p_CDECD_c0 sig_type=std_logic lab=vf}
C {lab_pin.sym} 400 630 0 0 {name=p_CDECD_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CDAMP model=cap_cmim w=5.1585e-05 l=5.1585e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=p_CDAMP_c0 sig_type=std_logic lab=vf}
C {lab_pin.sym} 600 630 0 0 {name=p_CDAMP_c1 sig_type=std_logic lab=dmp}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RDAMP w=2e-05 l=5e-07 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=p_RDAMP_P sig_type=std_logic lab=dmp}
C {lab_pin.sym} 800 630 0 0 {name=p_RDAMP_M sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CCOMP model=cap_cmim w=2.5765e-05 l=2.5765e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=p_CCOMP_c0 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1000 630 0 0 {name=p_CCOMP_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CB3 model=cap_cmim w=1.8205e-05 l=1.8205e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=p_CB3_c0 sig_type=std_logic lab=vb}
C {lab_pin.sym} 0 830 0 0 {name=p_CB3_c1 sig_type=std_logic lab=b3}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=R1 w=1e-06 l=4.88e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=p_R1_P sig_type=std_logic lab=VCC}
C {lab_pin.sym} 200 830 0 0 {name=p_R1_M sig_type=std_logic lab=b2}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=R3 w=1e-06 l=4.88e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=p_R3_P sig_type=std_logic lab=b2}
C {lab_pin.sym} 400 830 0 0 {name=p_R3_M sig_type=std_logic lab=d4}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=R2 w=2e-06 l=2.045e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=p_R2_P sig_type=std_logic lab=vf}
C {lab_pin.sym} 600 830 0 0 {name=p_R2_M sig_type=std_logic lab=c2}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=RFEED w=2e-05 l=7.425e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 0 {name=p_RFEED_P sig_type=std_logic lab=VCC}
C {lab_pin.sym} 800 830 0 0 {name=p_RFEED_M sig_type=std_logic lab=vf}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=RBLEED w=1e-06 l=2.2945e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 770 0 0 {name=p_RBLEED_P sig_type=std_logic lab=x1}
C {lab_pin.sym} 1000 830 0 0 {name=p_RBLEED_M sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=ROUT w=1e-06 l=3.6e-06 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=p_ROUT_P sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 0 1030 0 0 {name=p_ROUT_M sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=RB1 w=5e-07 l=1.7245e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 970 0 0 {name=p_RB1_P sig_type=std_logic lab=vb}
C {lab_pin.sym} 200 1030 0 0 {name=p_RB1_M sig_type=std_logic lab=g1}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RB3 w=5e-07 l=0.00017488 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 970 0 0 {name=p_RB3_P sig_type=std_logic lab=vb}
C {lab_pin.sym} 400 1030 0 0 {name=p_RB3_M sig_type=std_logic lab=b3}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=RREF w=1e-06 l=5.904e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 0 {name=p_RREF_P sig_type=std_logic lab=pg}
C {lab_pin.sym} 600 1030 0 0 {name=p_RREF_M sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=RF w=1e-06 l=6.5505e-05 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 970 0 0 {name=p_RF_P sig_type=std_logic lab=vb}
C {lab_pin.sym} 800 1030 0 0 {name=p_RF_M sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1000 0 0 {name=MP1 l=1e-06 w=4e-05 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 0 {name=p_MP1_D sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 1000 0 0 {name=p_MP1_G sig_type=std_logic lab=pg}
C {lab_pin.sym} 1020 970 0 0 {name=p_MP1_S sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1020 1000 0 0 {name=p_MP1_B sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MP2 l=1e-06 w=0.0002 ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=p_MP2_D sig_type=std_logic lab=c3}
C {lab_pin.sym} -20 1200 0 0 {name=p_MP2_G sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1170 0 0 {name=p_MP2_S sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 1200 0 0 {name=p_MP2_B sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MF l=1e-06 w=4e-05 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=p_MF_D sig_type=std_logic lab=VCC}
C {lab_pin.sym} 180 1200 0 0 {name=p_MF_G sig_type=std_logic lab=c3}
C {lab_pin.sym} 220 1230 0 0 {name=p_MF_S sig_type=std_logic lab=vb}
C {lab_pin.sym} 220 1200 0 0 {name=p_MF_B sig_type=std_logic lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p_RFIN lab=RFIN}
C {opin.sym} -200 -160 0 0 {name=p_RFOUT lab=RFOUT}
C {iopin.sym} -200 -120 0 0 {name=p_VCC lab=VCC}
C {iopin.sym} -200 -80 0 0 {name=p_VSS lab=VSS}
