* lna9g5 peak VCE under a drive of -20 dBm at f0
xdut rfin rfout vcc 0 lna9g5
vcc vcc 0 {vdd}
* Available power -20 dBm from the source: EMF amplitude sqrt(8 Rs P)
vs src 0 dc 0 sin(0 0.0632456 9.5e+09)
rsrc src rfin 50.0
rload rfout 0 50.0
.control
set num_threads=1
save v(rfout) v(xdut.c2) v(xdut.c3) v(xdut.d4) v(xdut.d5) v(xdut.e1) v(xdut.x1) v(xdut.x3)
let tstep = 1 / (32 * 9.5e+09)
let tstop = (32799 + 1) * tstep
tran $&tstep $&tstop 0 $&tstep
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
print vce_q1 vce_q2 vce_q3 vce_q4 vce_q5 vce_q6 vce_peak_v
.endc
.end
