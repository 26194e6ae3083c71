* Devices of both netlists, with lines that take no ammeter
.subckt block RFIN RFOUT VCC VSS
XQ2 c2 b2 x1 VSS npn13G2 Nx=10
X$15 c3 \$276 VCC \$290 sg13_hv_pmos w=1e-05 l=1e-06 as=3.4e-12 ad=1.9e-12
+ ps=2.068e-05 pd=1.038e-05
X$14 VCC \$290 ntap1
X$57 e1 VSS sub! inductor w=8u s=2.1u d=50u nr_r=1
XR1 VCC b2 VSS rppd w=1e-06 l=4.88e-06 m=1 b=0
XC1 c2 RFOUT cap_cmim w=1.1565e-05 l=1.1565e-05 m=1
Cext_1 \$276 c3 8.69835f
.ends
XQ9 a b c d npn13G2 Nx=1
