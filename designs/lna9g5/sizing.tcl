# written by: lambdamatch size -f0 9.5G -rs 50 -vcc 2.5 -icc 8m -parasitics designs/lna9g5/parasitics.tcl
f0 9500000000.0
rs 50.0
vcc 2.5
icc_limit 0.008
q1 {nx 2 count 5}
q2 {nx 10}
q3 {nx 1 count 1}
q4 {nx 1}
q5 {nx 1}
q6 {nx 1}
lg {l 1.511800071656148e-9 w 8e-6 s 2.1e-6 d 0.000163 nr_r 2 wanted 1.5614983418020679e-9}
le {l 1.1008664262947082e-10 w 8e-6 s 2.1e-6 d 5e-5 nr_r 1 wanted 9.219598861753713e-11}
l1 {l 1.2403048191040279e-9 w 8e-6 s 2.1e-6 d 0.000137 nr_r 2 wanted 1.270976346816813e-9}
c2 {c 2.408865243150409e-12 w 4.002e-5 l 4.002e-5}
cbyp {c 4e-12 w 5.1585e-5 l 5.1585e-5}
c1 {c 2.0360184919243147e-13 w 1.1595e-5 l 1.1595e-5}
cex {c 1.0548645509253217e-13 w 8.335e-6 l 8.335e-6}
cdec {c 7e-12 w 6.826e-5 l 6.826e-5 count 4}
cdamp {c 4e-12 w 5.1585e-5 l 5.1585e-5}
ccomp {c 1e-12 w 2.5765e-5 l 2.5765e-5}
cb3 {c 0.5e-12 w 1.8205e-5 l 1.8205e-5}
rdamp {r 10 w 20e-6 l 5e-7 b 0}
r2 {r 300.0 w 2e-6 l 2.045e-6 b 0}
rfeed {r 100.0 w 20e-6 l 7.425e-6 b 0}
rbleed {r 6000.0 w 1e-6 l 2.2945e-5 b 0}
rout {r 1000.0 w 1e-6 l 3.6000000000000003e-6 b 0}
r1 {r 1327.3088537178953 w 2e-6 l 9.97e-6 b 0}
r3 {r 1327.3088537178953 w 2e-6 l 9.97e-6 b 0}
rb1 {r 9000.0 w 0.5e-6 l 1.7245000000000002e-5 b 0}
rb3 {r 90000.0 w 0.5e-6 l 0.00017488 b 0}
rref {r 15332.736087259897 w 1e-6 l 5.9055e-5 b 0}
rf {r 17e3 w 1e-6 l 6.5505e-5 b 0}
mp1 {w 4e-5 l 1e-6 ng 4}
mp2 {w 0.0002 l 1e-6 ng 20}
mf {w 40e-6 l 1e-6 ng 4}
wiring {RFIN 9.6166e-15 g1 2.5763e-14 b1 1.3801e-14 e1 2.1208e-14 c2 5.5328e-14 RFOUT 6.6009e-14 {b1 e1} 6.7348e-15 {g1 b1} 1.5598e-15 {g1 e1} 8.3717e-17 {RFIN g1} 3.7176e-15 {c2 RFOUT} 1.7082e-15}
report {icc_sigma 0.00042380874317412724 icc_bound 0.007798909229522382 icc_worst 6.527483e-03 vce_worst 1.359222 ic1 4.711019e-03 gm 1.043737e-01 cin 6.937239e-14 tau 2.1679787188353682e-8 loop_pm 86.3890321375886 s21_db 1.869364e+01 s11_db -3.01867e+01 s22_db -2.48868e+01 nf_db 1.100639e+00}
band {8996500000.0 10003500000.0}
