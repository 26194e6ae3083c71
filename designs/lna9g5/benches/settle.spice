* lna9g5 bias settling after the supply steps on
xdut rfin rfout vcc 0 lna9g5
vcc vcc 0 dc {vdd} pwl(0 0 1n 0 2n {vdd})
rin rfin 0 50.0
rout rfout 0 50.0
.control
set num_threads=1
op
let icc_op = -i(vcc)
tran 20p 1.06152e-06
* Resample on the 20 ps grid so that the judged window is an index range
linearize
let icc = -i(vcc)
let window = icc[39807,53076]
let icc_avg = mean(window)
let settle_error_pct = 100 * abs(icc_avg - op1.icc_op) / op1.icc_op
let ripple_pct = 100 * (vecmax(window) - vecmin(window)) / icc_avg
let vce_q1 = vecmax(v(xdut.x1) - v(xdut.e1))
let vce_q2 = vecmax(v(xdut.c2) - v(xdut.x1))
let vce_q3 = vecmax(v(xdut.x3))
let vce_q4 = vecmax(v(xdut.d4) - v(xdut.d5))
let vce_q5 = vecmax(v(xdut.d5))
let vce_q6 = vecmax(v(xdut.c3) - v(xdut.x3))
let vce_peak_v = vce_q1
if vce_q2 > vce_peak_v
  let vce_peak_v = vce_q2
end
if vce_q3 > vce_peak_v
  let vce_peak_v = vce_q3
end
if vce_q4 > vce_peak_v
  let vce_peak_v = vce_q4
end
if vce_q5 > vce_peak_v
  let vce_peak_v = vce_q5
end
if vce_q6 > vce_peak_v
  let vce_peak_v = vce_q6
end
print settle_error_pct ripple_pct vce_peak_v
.endc
.end
