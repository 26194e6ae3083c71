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
lg {l 1.60300118839012e-9 w 5e-6 s 2.1e-6 d 8.5e-5 nr_r 3 wanted 1.652470458079783e-9}
le {l 1.0005820102632667e-10 w 8e-6 s 2.1e-6 d 4.6e-5 nr_r 1 wanted 8.789534313762114e-11}
l1 {l 1.3024955741068567e-9 w 8e-6 s 2.1e-6 d 0.000143 nr_r 2 wanted 1.3165609732912748e-9}
c2 {c 2.94861118935128e-12 w 4.4285e-5 l 4.4285e-5}
cbyp {c 4e-12 w 5.1585e-5 l 5.1585e-5}
c1 {c 1.803785035520415e-13 w 1.0915e-5 l 1.0915e-5}
cex {c 9.54740884512264e-14 w 7.925e-6 l 7.925e-6}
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
wiring {RFIN 1.5471e-14 g1 2.7113e-14 b1 1.5219e-14 e1 2.2757e-14 c2 5.1399e-14 RFOUT 9.5003e-15 {b1 e1} 6.5652e-15 {RFIN e1} 2.4239e-18 {RFIN g1} 4.8993e-15 {c2 RFOUT} 1.3404e-15}
report {icc_sigma 0.00042801780386827044 icc_bound 0.007780679411604811 icc_worst 6.496626e-03 vce_worst 1.351523 ic1 4.748252e-03 gm 0.0992630723721806 cin 7.082284454373246e-14 corner_s11 {-1.15498e+01 hbt_bcs_res_bcs_cap_bcs} corner_s11_typical {-1.12065e+01 hbt_bcs_res_bcs_cap_bcs} tau 2.653750070416152e-8 loop_pm 86.45388391438003 s21_db 1.928487e+01 s11_db -3.49619e+01 s22_db -2.48237e+01 nf_db 1.148428e+00 estimate_typ {rin 47.30587549424858 rin_ngspice 5.026307e+01 nf 1.4439557111769847 nf_ngspice 1.148428e+00 gain 20.009266536122617 s21_ngspice 1.928487e+01 ic1 4.708616e-03} estimate_fast {rin 58.232493119991375 rin_ngspice 5.979055e+01 nf 0.9565182959286328 nf_ngspice 7.521103e-01 gain 21.157727484251033 s21_ngspice 2.072059e+01 ic1 4.759164e-03} estimate_slow {rin 37.89894312577265 rin_ngspice 4.308935e+01 nf 2.214826681845433 nf_ngspice 1.849649e+00 gain 18.598534874317597 s21_ngspice 1.745707e+01 ic1 4.639417e-03}}
band {8996500000.0 10003500000.0}
