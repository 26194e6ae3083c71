v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna9g5 bias settling after the supply steps on} -200 -300 0 0 0.5 0.5 {}
T {written by lambdamatch emit from benches/settle.spice, which it runs as} -200 -330 0 0 0.3 0.3 {}
C {lna9g5.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=rfin}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=rfout}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 60 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/vsource.sym} 300 -150 0 0 {name=vcc value="dc \{vdd\} pwl(0 0 1n 0 2n \{vdd\})"}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l5 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/res.sym} 420 -150 0 0 {name=rin value="50.0" m=1}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l7 sig_type=std_logic lab=rfin}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/res.sym} 540 -150 0 0 {name=rout value="50.0" m=1}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l9 sig_type=std_logic lab=rfout}
C {devices/lab_pin.sym} 540 -120 0 0 {name=l10 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -200 200 0 0 {name=control only_toplevel=false value=".control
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
.endc"}
