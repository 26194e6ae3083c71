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
lg {l 1.511800071656148e-9 w 8e-6 s 2.1e-6 d 0.000163 nr_r 2 wanted 1.5645893240614917e-9}
le {l 1.1008664262947082e-10 w 8e-6 s 2.1e-6 d 5e-5 nr_r 1 wanted 9.31126033881607e-11}
l1 {l 1.3024955741068567e-9 w 8e-6 s 2.1e-6 d 0.000143 nr_r 2 wanted 1.2842619020003476e-9}
c2 {c 2.4193430018195867e-12 w 4.011e-5 l 4.011e-5}
cbyp {c 4e-12 w 5.1585e-5 l 5.1585e-5}
c1 {c 1.8133941745388687e-13 w 1.094e-5 l 1.094e-5}
cex {c 1.0620465104876239e-13 w 8.36e-6 l 8.36e-6}
cdec {c 7e-12 w 6.826e-5 l 6.826e-5 count 4}
cdamp {c 4e-12 w 5.1585e-5 l 5.1585e-5}
ccomp {c 1e-12 w 2.5765e-5 l 2.5765e-5}
cb3 {c 0.5e-12 w 1.8205e-5 l 1.8205e-5}
rdamp {r 10 w 20e-6 l 5e-7 b 0}
r2 {r 300.0 w 2e-6 l 2.045e-6 b 0}
rfeed {r 110.00000000000001 w 20e-6 l 8.195e-6 b 0}
rbleed {r 6000.0 w 1e-6 l 2.2945e-5 b 0}
rout {r 1000.0 w 1e-6 l 3.6000000000000003e-6 b 0}
r1 {r 1719.1375407972682 w 2e-6 l 1.2995e-5 b 0}
r3 {r 1719.1375407972682 w 2e-6 l 1.2995e-5 b 0}
rb1 {r 9000.0 w 0.5e-6 l 1.7245000000000002e-5 b 0}
rb3 {r 90000.0 w 0.5e-6 l 0.00017488 b 0}
rref {r 16066.360880077544 w 1e-6 l 6.1895e-5 b 0}
rf {r 17e3 w 1e-6 l 6.5505e-5 b 0}
mp1 {w 4e-5 l 1e-6 ng 4}
mp2 {w 0.00021 l 1e-6 ng 21}
mf {w 40e-6 l 1e-6 ng 4}
wiring {RFIN 1.4496e-14 g1 2.6751e-14 b1 1.5471e-14 e1 2.2699e-14 c2 5.6619e-14 RFOUT 9.509e-15 {b1 e1} 6.6924e-15 {g1 b1} 1.5715e-15 {g1 e1} 8.6835e-17 {RFIN g1} 3.6028e-15 {c2 RFOUT} 1.3337e-15}
report {icc_sigma 0.00042801780386827044 icc_bound 0.007780679411604811 icc_worst 6.496626e-03 vce_worst 1.351523 ic1 4.748252e-03 gm 1.048685e-01 cin 6.948314e-14 tau 2.1774087016376282e-8 loop_pm 86.45169293560242 s21_db 1.869856e+01 s11_db -3.04297e+01 s22_db -2.25767e+01 nf_db 1.106070e+00}
band {8996500000.0 10003500000.0}
