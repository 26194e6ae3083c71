* hbt_extracted: the six npn13G2 of lna9g5 as KLayout-PEX writes them, with a numbered base on Q3
.SUBCKT lna9g5 RFIN RFOUT VCC VSS b1 b2 c2 c3 d4 d5 e1 sub! x1 x3
X$25 d5 d5 VSS sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$26 x3 \$209 VSS sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$27 c3 b2 x3 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$28 d4 d4 d5 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$29 b2 d4 sub! rppd w=1e-06 l=3.095e-06 ps=0 b=0 m=1
X$37 e1 VSS sub! inductor w=5u s=2.1u d=37u nr_r=1
X$41 VSS sub! ptap1
X$43 x1 b1 e1 sub! npn13G2 le=9e-07 we=7e-08 Nx=10 m=1
X$44 c2 b2 x1 sub! npn13G2 le=9e-07 we=7e-08 Nx=10 m=1
X$9 VCC c3 \$169 sub! sg13_hv_nmos w=1e-05 l=1e-06 as=3.4e-12 ad=1.9e-12
+ ps=2.068e-05 pd=1.038e-05
X$31 c2 RFOUT cap_cmim w=1.114e-05 l=1.114e-05 m=1
Cext_1 \$169 \$209 0.611382f
.ENDS lna9g5
