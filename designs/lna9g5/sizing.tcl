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
lg {l 1.60300118839012e-9 w 5e-6 s 2.1e-6 d 8.5e-5 nr_r 3 wanted 1.6527034448777959e-9}
le {l 1.0005820102632667e-10 w 8e-6 s 2.1e-6 d 4.6e-5 nr_r 1 wanted 8.787240191843867e-11}
l1 {l 1.3024955741068567e-9 w 8e-6 s 2.1e-6 d 0.000143 nr_r 2 wanted 1.2966191740071378e-9}
c2 {c 2.9486637642578334e-12 w 4.4285e-5 l 4.4285e-5}
cbyp {c 4e-12 w 5.1585e-5 l 5.1585e-5}
c1 {c 1.8958048975694215e-13 w 1.119e-5 l 1.119e-5}
cex {c 9.547409813873658e-14 w 7.925e-6 l 7.925e-6}
cdec {c 7e-12 w 6.826e-5 l 6.826e-5 count 4}
cdamp {c 4e-12 w 5.1585e-5 l 5.1585e-5}
ccomp {c 1e-12 w 2.5765e-5 l 2.5765e-5}
cb3 {c 0.5e-12 w 1.8205e-5 l 1.8205e-5}
rdamp {r 10 w 20e-6 l 5e-7 b 0}
r2 {r 275.0 w 2e-6 l 1.85e-6 b 0}
rfeed {r 110.00000000000001 w 20e-6 l 8.195e-6 b 0}
rbleed {r 6000.0 w 1e-6 l 2.2945e-5 b 0}
rout {r 1000.0 w 1e-6 l 3.6000000000000003e-6 b 0}
r1 {r 1719.245750699302 w 2e-6 l 1.2995e-5 b 0}
r3 {r 1719.245750699302 w 2e-6 l 1.2995e-5 b 0}
rb1 {r 9000.0 w 0.5e-6 l 1.7245000000000002e-5 b 0}
rb3 {r 90000.0 w 0.5e-6 l 0.00017488 b 0}
rref {r 16066.36692795489 w 1e-6 l 6.1895e-5 b 0}
rf {r 17e3 w 1e-6 l 6.5505e-5 b 0}
mp1 {w 4e-5 l 1e-6 ng 4}
mp2 {w 0.00021 l 1e-6 ng 21}
mf {w 40e-6 l 1e-6 ng 4}
wiring {RFIN 1.547e-14 g1 2.7113e-14 b1 1.5216e-14 e1 2.2757e-14 c2 5.146e-14 RFOUT 9.598e-15 {b1 e1} 6.5652e-15 {RFIN e1} 2.4239e-18 {RFIN g1} 4.8993e-15 {c2 RFOUT} 1.2636e-15}
report {icc_sigma 0.0004280179374590777 icc_bound 0.007780680812377233 icc_worst 6.496627e-03 vce_worst 1.351523 ic1 4.748252e-03 gm 0.09926307895557535 cin 7.082284588548352e-14 corner_s11 {-1.15423e+01 hbt_bcs_res_bcs_cap_bcs} corner_s11_typical {-1.12086e+01 hbt_bcs_res_bcs_cap_bcs} tau 2.65379738783205e-8 loop_pm 86.45388391445488 s21_db 1.894858e+01 s11_db -3.47828e+01 s22_db -2.40846e+01 nf_db 1.151663e+00 estimate_typ {rin 47.307097833070216 rin_ngspice 5.030411e+01 nf 1.443982204573395 nf_ngspice 1.151663e+00 gain 19.682801383260763 s21_ngspice 1.894858e+01 ic1 4.708616e-03} estimate_fast {rin 58.234159745410736 rin_ngspice 5.983100e+01 nf 0.9565365052936315 nf_ngspice 7.540774e-01 gain 20.83124123249292 s21_ngspice 2.038886e+01 ic1 4.759164e-03} estimate_slow {rin 37.89982542979993 rin_ngspice 4.313260e+01 nf 2.214862706780791 nf_ngspice 1.855250e+00 gain 18.27209222172701 s21_ngspice 1.711519e+01 ic1 4.639417e-03}}
band {8996500000.0 10003500000.0}
