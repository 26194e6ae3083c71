v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=2 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=2 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=2 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=2 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1E model=npn13G2 spiceprefix=X Nx=2 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 400 -170 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 40 600 0 1 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 0 480 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} -380 550 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} -380 640 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1 hide_texts=true}
C {sg13g2_pr/inductor.sym} -100 0 3 1 {name=LG m=1 value=1.603e-09 footprint=1206 device=inductor spiceprefix=X w=5e-06 s=2.1e-06 d=8.5e-05 nr_r=3 hide_texts=true}
C {sg13g2_pr/inductor.sym} 540 110 0 0 {name=LE m=1 value=1.00058e-10 footprint=1206 device=inductor spiceprefix=X w=8e-06 s=2.1e-06 d=4.6e-05 nr_r=1 hide_texts=true}
C {sg13g2_pr/inductor.sym} 420 -310 0 1 {name=L1 m=1 value=1.3025e-09 footprint=1206 device=inductor spiceprefix=X w=8e-06 s=2.1e-06 d=0.000143 nr_r=2 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} -240 0 3 0 {name=C2 model=cap_cmim w=4.4285e-05 l=4.4285e-05 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 460 90 2 0 {name=CEX model=cap_cmim w=7.925e-06 l=7.925e-06 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 320 -140 0 0 {name=CBYP model=cap_cmim w=5.1585e-05 l=5.1585e-05 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 590 -280 3 0 {name=C1 model=cap_cmim w=1.119e-05 l=1.119e-05 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 300 -310 0 0 {name=CDECA model=cap_cmim w=6.826e-05 l=6.826e-05 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 210 -310 0 0 {name=CDECB model=cap_cmim w=6.826e-05 l=6.826e-05 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 120 -310 0 0 {name=CDECC model=cap_cmim w=6.826e-05 l=6.826e-05 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 30 -310 0 0 {name=CDECD model=cap_cmim w=6.826e-05 l=6.826e-05 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} -60 -310 0 0 {name=CDAMP model=cap_cmim w=5.1585e-05 l=5.1585e-05 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} -120 -250 0 0 {name=RDAMP w=2e-05 l=5e-07 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 140 450 0 0 {name=CCOMP model=cap_cmim w=2.5765e-05 l=2.5765e-05 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 180 560 0 0 {name=CB3 model=cap_cmim w=1.8205e-05 l=1.8205e-05 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} -360 360 0 0 {name=R1 w=2e-06 l=1.2995e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -360 460 0 0 {name=R3 w=2e-06 l=1.2995e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 500 -310 0 0 {name=R2 w=2e-06 l=1.85e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 460 -390 0 0 {name=RFEED w=2e-05 l=8.195e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 500 -30 0 0 {name=RBLEED w=1e-06 l=2.2945e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 680 -250 0 0 {name=ROUT w=1e-06 l=3.6e-06 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -180 -30 0 0 {name=RB1 w=5e-07 l=1.7245e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 110 560 0 0 {name=RB3 w=5e-07 l=0.00017488 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} -160 480 0 0 {name=RREF w=1e-06 l=6.1895e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 260 580 0 0 {name=RF w=1e-06 l=6.5505e-05 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 360 0 1 {name=MP1 l=1e-06 w=4e-05 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=MP2 l=1e-06 w=0.00021 ng=21 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 420 0 0 {name=MF l=1e-06 w=4e-05 ng=4 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
T {RF path} -340 -540 0 0 0.4 0.4 {}
C {ipin.sym} -340 0 0 0 {name=p_RFIN lab=RFIN}
N -340 0 -270 0 {lab=RFIN}
N -210 0 -180 0 {lab=g1}
N -180 0 -130 0 {lab=g1}
C {lab_wire.sym} -135 0 0 0 {name=l1 sig_type=std_logic lab=g1}
N -180 -60 -180 -80 {lab=vb}
N -180 -80 -220 -80 {lab=vb}
C {lab_pin.sym} -220 -80 0 0 {name=l2 sig_type=std_logic lab=vb}
C {gnd.sym} -70 30 0 0 {name=l3 lab=VSS global=false}
T {C2} -255 -40 0 0 0.2 0.2 {}
T {2.95 pF} -255 -27.5 0 0 0.2 0.2 {layer=13}
T {RB1} -168 -40 0 0 0.2 0.2 {}
T {9 kΩ} -168 -27.5 0 0 0.2 0.2 {layer=13}
T {LG} -125 22 0 0 0.2 0.2 {}
T {1.6 nH} -125 34.5 0 0 0.2 0.2 {layer=13}
N 20 -30 20 -60 {lab=x1}
N 20 30 20 60 {lab=e1}
N -20 0 -20 120 {lab=b1}
N 20 0 40 0 {lab=VSS}
C {gnd.sym} 40 0 0 0 {name=l4 lab=VSS global=false}
T {Q1A} 25 -35 0 0 0.2 0.2 {}
T {Nx=2} 25 -22.5 0 0 0.2 0.2 {layer=13}
N 120 -30 120 -60 {lab=x1}
N 120 30 120 60 {lab=e1}
N 80 0 80 120 {lab=b1}
N 120 0 140 0 {lab=VSS}
C {gnd.sym} 140 0 0 0 {name=l5 lab=VSS global=false}
T {Q1B} 125 -35 0 0 0.2 0.2 {}
T {Nx=2} 125 -22.5 0 0 0.2 0.2 {layer=13}
N 220 -30 220 -60 {lab=x1}
N 220 30 220 60 {lab=e1}
N 180 0 180 120 {lab=b1}
N 220 0 240 0 {lab=VSS}
C {gnd.sym} 240 0 0 0 {name=l6 lab=VSS global=false}
T {Q1C} 225 -35 0 0 0.2 0.2 {}
T {Nx=2} 225 -22.5 0 0 0.2 0.2 {layer=13}
N 320 -30 320 -60 {lab=x1}
N 320 30 320 60 {lab=e1}
N 280 0 280 120 {lab=b1}
N 320 0 340 0 {lab=VSS}
C {gnd.sym} 340 0 0 0 {name=l7 lab=VSS global=false}
T {Q1D} 325 -35 0 0 0.2 0.2 {}
T {Nx=2} 325 -22.5 0 0 0.2 0.2 {layer=13}
N 420 -30 420 -60 {lab=x1}
N 420 30 420 60 {lab=e1}
N 380 0 380 120 {lab=b1}
N 420 0 440 0 {lab=VSS}
C {gnd.sym} 440 0 0 0 {name=l8 lab=VSS global=false}
T {Q1E} 425 -35 0 0 0.2 0.2 {}
T {Nx=2} 425 -22.5 0 0 0.2 0.2 {layer=13}
N -70 0 -20 0 {lab=b1}
C {lab_wire.sym} -25 0 0 0 {name=l9 sig_type=std_logic lab=b1}
N -20 120 80 120 {lab=b1}
N 80 120 180 120 {lab=b1}
N 180 120 280 120 {lab=b1}
N 280 120 380 120 {lab=b1}
N 380 120 460 120 {lab=b1}
N 20 60 120 60 {lab=e1}
N 120 60 220 60 {lab=e1}
N 220 60 320 60 {lab=e1}
N 320 60 420 60 {lab=e1}
N 420 60 460 60 {lab=e1}
N 460 60 540 60 {lab=e1}
N 540 60 540 80 {lab=e1}
C {lab_wire.sym} 500 60 0 0 {name=l10 sig_type=std_logic lab=e1}
N 540 140 570 140 {lab=VSS}
C {gnd.sym} 540 140 0 0 {name=l11 lab=VSS global=false}
T {CEX} 470 85 0 0 0.2 0.2 {}
T {95.5 fF} 470 97.5 0 0 0.2 0.2 {layer=13}
T {LE} 552 95 0 0 0.2 0.2 {}
T {100 pH} 552 107.5 0 0 0.2 0.2 {layer=13}
N 20 -60 120 -60 {lab=x1}
N 120 -60 220 -60 {lab=x1}
N 220 -60 320 -60 {lab=x1}
N 320 -60 420 -60 {lab=x1}
N 420 -60 500 -60 {lab=x1}
N 420 -140 420 -60 {lab=x1}
C {lab_wire.sym} 460 -60 0 0 {name=l12 sig_type=std_logic lab=x1}
C {gnd.sym} 500 0 0 0 {name=l13 lab=VSS global=false}
N 420 -170 440 -170 {lab=VSS}
C {gnd.sym} 440 -170 0 0 {name=l14 lab=VSS global=false}
N 380 -170 320 -170 {lab=b2}
N 320 -170 260 -170 {lab=b2}
C {lab_pin.sym} 260 -170 0 0 {name=l15 sig_type=std_logic lab=b2}
C {gnd.sym} 320 -110 0 0 {name=l16 lab=VSS global=false}
T {Q2} 425 -205 0 0 0.2 0.2 {}
T {Nx=10} 425 -192.5 0 0 0.2 0.2 {layer=13}
T {CBYP} 330 -145 0 0 0.2 0.2 {}
T {4 pF} 330 -132.5 0 0 0.2 0.2 {layer=13}
T {RBLEED} 512 -40 0 0 0.2 0.2 {}
T {6 kΩ} 512 -27.5 0 0 0.2 0.2 {layer=13}
N 420 -200 420 -280 {lab=c2}
N 420 -280 500 -280 {lab=c2}
N 500 -280 560 -280 {lab=c2}
C {lab_wire.sym} 550 -280 0 0 {name=l17 sig_type=std_logic lab=c2}
N 390 -280 360 -280 {lab=VSS}
C {gnd.sym} 360 -280 0 0 {name=l18 lab=VSS global=false}
N 620 -280 680 -280 {lab=RFOUT}
N 680 -280 760 -280 {lab=RFOUT}
C {opin.sym} 760 -280 0 0 {name=p_RFOUT lab=RFOUT}
C {gnd.sym} 680 -220 0 0 {name=l19 lab=VSS global=false}
T {L1} 432 -325 0 0 0.2 0.2 {}
T {1.3 nH} 432 -312.5 0 0 0.2 0.2 {layer=13}
T {R2} 512 -320 0 0 0.2 0.2 {}
T {275 Ω} 512 -307.5 0 0 0.2 0.2 {layer=13}
T {C1} 575 -320 0 0 0.2 0.2 {}
T {190 fF} 575 -307.5 0 0 0.2 0.2 {layer=13}
T {ROUT} 692 -260 0 0 0.2 0.2 {}
T {1 kΩ} 692 -247.5 0 0 0.2 0.2 {layer=13}
T {RFEED} 472 -400 0 0 0.2 0.2 {}
T {110 Ω} 472 -387.5 0 0 0.2 0.2 {layer=13}
C {gnd.sym} 300 -280 0 0 {name=l20 lab=VSS global=false}
T {CDECA} 310 -315 0 0 0.2 0.2 {}
T {7 pF} 310 -302.5 0 0 0.2 0.2 {layer=13}
C {gnd.sym} 210 -280 0 0 {name=l21 lab=VSS global=false}
T {CDECB} 220 -315 0 0 0.2 0.2 {}
T {7 pF} 220 -302.5 0 0 0.2 0.2 {layer=13}
C {gnd.sym} 120 -280 0 0 {name=l22 lab=VSS global=false}
T {CDECC} 130 -315 0 0 0.2 0.2 {}
T {7 pF} 130 -302.5 0 0 0.2 0.2 {layer=13}
C {gnd.sym} 30 -280 0 0 {name=l23 lab=VSS global=false}
T {CDECD} 40 -315 0 0 0.2 0.2 {}
T {7 pF} 40 -302.5 0 0 0.2 0.2 {layer=13}
N -60 -340 30 -340 {lab=vf}
N 30 -340 120 -340 {lab=vf}
N 120 -340 210 -340 {lab=vf}
N 210 -340 300 -340 {lab=vf}
N 300 -340 420 -340 {lab=vf}
N 420 -340 460 -340 {lab=vf}
N 460 -340 500 -340 {lab=vf}
N 460 -360 460 -340 {lab=vf}
C {lab_wire.sym} 495 -340 0 0 {name=l24 sig_type=std_logic lab=vf}
N -60 -280 -120 -280 {lab=dmp}
C {lab_wire.sym} -90 -280 0 0 {name=l25 sig_type=std_logic lab=dmp}
C {gnd.sym} -120 -220 0 0 {name=l26 lab=VSS global=false}
T {CDAMP} -50 -315 0 0 0.2 0.2 {}
T {4 pF} -50 -302.5 0 0 0.2 0.2 {layer=13}
T {RDAMP} -108 -260 0 0 0.2 0.2 {}
T {10 Ω} -108 -247.5 0 0 0.2 0.2 {layer=13}
N -340 -460 460 -460 {lab=VCC}
N 460 -460 460 -420 {lab=VCC}
C {iopin.sym} -340 -460 0 1 {name=p_VCC lab=VCC}
T {Bias} -460 200 0 0 0.4 0.4 {}
N -360 390 -360 410 {lab=b2}
N -360 410 -360 430 {lab=b2}
N -360 410 -330 410 {lab=b2}
C {lab_pin.sym} -330 410 0 1 {name=l27 sig_type=std_logic lab=b2}
N -360 490 -360 500 {lab=d4}
N -360 500 -360 520 {lab=d4}
N -360 500 -400 500 {lab=d4}
N -400 500 -400 550 {lab=d4}
C {lab_wire.sym} -380 500 0 0 {name=l28 sig_type=std_logic lab=d4}
N -360 580 -360 595 {lab=d5}
N -360 595 -360 610 {lab=d5}
N -360 595 -400 595 {lab=d5}
N -400 595 -400 640 {lab=d5}
C {lab_wire.sym} -380 595 0 0 {name=l29 sig_type=std_logic lab=d5}
N -360 550 -320 550 {lab=VSS}
N -320 550 -320 640 {lab=VSS}
N -320 640 -320 720 {lab=VSS}
N -360 640 -320 640 {lab=VSS}
T {R1} -348 350 0 0 0.2 0.2 {}
T {1.72 kΩ} -348 362.5 0 0 0.2 0.2 {layer=13}
T {R3} -348 450 0 0 0.2 0.2 {}
T {1.72 kΩ} -348 462.5 0 0 0.2 0.2 {layer=13}
T {Q4} -355 522 0 0 0.2 0.2 {}
T {Nx=1} -355 534.5 0 0 0.2 0.2 {layer=13}
T {Q5} -355 612 0 0 0.2 0.2 {}
T {Nx=1} -355 624.5 0 0 0.2 0.2 {layer=13}
N -160 360 -190 360 {lab=VCC}
N -190 360 -190 300 {lab=VCC}
N -120 360 -80 360 {lab=pg}
N -80 360 -20 360 {lab=pg}
N -80 360 -80 410 {lab=pg}
N -80 410 -160 410 {lab=pg}
N -160 390 -160 410 {lab=pg}
N -160 410 -160 450 {lab=pg}
C {lab_wire.sym} -50 360 0 0 {name=l30 sig_type=std_logic lab=pg}
N 20 360 50 360 {lab=VCC}
N 50 360 50 300 {lab=VCC}
T {MP1} -200 335 0 1 0.2 0.2 {}
T {40/1 ng=4} -200 347.5 0 1 0.2 0.2 {layer=13}
T {RREF} -148 470 0 0 0.2 0.2 {}
T {16.1 kΩ} -148 482.5 0 0 0.2 0.2 {layer=13}
T {MP2} 60 320 0 0 0.2 0.2 {}
T {210/1 ng=21} 60 332.5 0 0 0.2 0.2 {layer=13}
N 20 390 20 420 {lab=c3}
N 20 420 20 450 {lab=c3}
N -20 480 -50 480 {lab=b2}
C {lab_pin.sym} -50 480 0 0 {name=l31 sig_type=std_logic lab=b2}
N 20 480 50 480 {lab=VSS}
C {gnd.sym} 50 480 0 0 {name=l32 lab=VSS global=false}
N 20 510 20 570 {lab=x3}
C {lab_wire.sym} 20 540 0 0 {name=l33 sig_type=std_logic lab=x3}
N 20 600 -10 600 {lab=VSS}
N -10 600 -10 720 {lab=VSS}
T {Q6} 25 452 0 0 0.2 0.2 {}
T {Nx=1} 25 464.5 0 0 0.2 0.2 {layer=13}
T {Q3} 15 572 0 1 0.2 0.2 {}
T {Nx=1} 15 584.5 0 1 0.2 0.2 {layer=13}
N 20 420 140 420 {lab=c3}
N 140 420 220 420 {lab=c3}
C {lab_wire.sym} 80 420 0 0 {name=l34 sig_type=std_logic lab=c3}
C {gnd.sym} 140 480 0 0 {name=l35 lab=VSS global=false}
N 260 420 290 420 {lab=VSS}
C {gnd.sym} 290 420 0 0 {name=l36 lab=VSS global=false}
N 60 600 110 600 {lab=b3}
N 110 600 180 600 {lab=b3}
N 110 590 110 600 {lab=b3}
N 180 590 180 600 {lab=b3}
C {lab_wire.sym} 145 600 0 0 {name=l37 sig_type=std_logic lab=b3}
N 110 530 180 530 {lab=vb}
N 180 530 260 530 {lab=vb}
N 260 450 260 530 {lab=vb}
N 260 530 260 550 {lab=vb}
N 260 530 320 530 {lab=vb}
C {lab_pin.sym} 320 530 0 1 {name=l38 sig_type=std_logic lab=vb}
T {CCOMP} 150 445 0 0 0.2 0.2 {}
T {1 pF} 150 457.5 0 0 0.2 0.2 {layer=13}
T {MF} 270 375 0 0 0.2 0.2 {}
T {40/1 ng=4} 270 387.5 0 0 0.2 0.2 {layer=13}
T {RB3} 122 550 0 0 0.2 0.2 {}
T {90 kΩ} 122 562.5 0 0 0.2 0.2 {layer=13}
T {CB3} 190 555 0 0 0.2 0.2 {}
T {500 fF} 190 567.5 0 0 0.2 0.2 {layer=13}
T {RF} 272 570 0 0 0.2 0.2 {}
T {17 kΩ} 272 582.5 0 0 0.2 0.2 {layer=13}
N -360 330 -360 300 {lab=VCC}
N -160 330 -160 300 {lab=VCC}
N 20 330 20 300 {lab=VCC}
N 260 390 260 300 {lab=VCC}
N -400 300 -360 300 {lab=VCC}
N -360 300 -190 300 {lab=VCC}
N -190 300 -160 300 {lab=VCC}
N -160 300 20 300 {lab=VCC}
N 20 300 50 300 {lab=VCC}
N 50 300 260 300 {lab=VCC}
C {vdd.sym} -400 300 0 0 {name=l39 lab=VCC global=false}
N -360 670 -360 720 {lab=VSS}
N -160 510 -160 720 {lab=VSS}
N 20 630 20 720 {lab=VSS}
N 260 610 260 720 {lab=VSS}
N -460 720 -360 720 {lab=VSS}
N -360 720 -320 720 {lab=VSS}
N -320 720 -160 720 {lab=VSS}
N -160 720 -10 720 {lab=VSS}
N -10 720 20 720 {lab=VSS}
N 20 720 260 720 {lab=VSS}
C {iopin.sym} -460 720 0 1 {name=p_VSS lab=VSS}
L 4 -300 860 900 860 {}
T {lna9g5 cascode LNA, IHP SG13G2} -290 825 0 0 0.5 0.5 {}
