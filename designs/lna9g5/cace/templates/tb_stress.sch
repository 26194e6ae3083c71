v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna9g5 collector-emitter voltage of every npn13G2} -200 -300 0 0 0.5 0.5 {}
T {written by lambdamatch emit from benches/stress.spice, which it runs as} -200 -330 0 0 0.3 0.3 {}
C {lna9g5.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=rfin}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=rfout}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 60 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/vsource.sym} 300 -150 0 0 {name=vcc value="CACE\{vdd\}"}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l5 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/res.sym} 420 -150 0 0 {name=rin value="50.0" m=1}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l7 sig_type=std_logic lab=rfin}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/res.sym} 540 -150 0 0 {name=rout value="50.0" m=1}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l9 sig_type=std_logic lab=rfout}
C {devices/lab_pin.sym} 540 -120 0 0 {name=l10 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -200 100 0 0 {name=models only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerHBT.lib CACE\{corner_hbt\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerRES.lib CACE\{corner_res\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerCAP.lib CACE\{corner_cap\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOShv.lib CACE\{corner_mos\}
.temp CACE\{temperature\}
.include CACE\{root\}/../../models/inductor.spice
.include CACE\{DUT_path\}"}
C {devices/code_shown.sym} -200 200 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
op
let vce_q1 = v(xdut.x1) - v(xdut.e1)
let vce_q2 = v(xdut.c2) - v(xdut.x1)
let vce_q3 = v(xdut.x3)
let vce_q4 = v(xdut.d4) - v(xdut.d5)
let vce_q5 = v(xdut.d5)
let vce_q6 = v(xdut.c3) - v(xdut.x3)
let vce_max_v = vce_q1
if vce_q2 > vce_max_v
  let vce_max_v = vce_q2
end
if vce_q3 > vce_max_v
  let vce_max_v = vce_q3
end
if vce_q4 > vce_max_v
  let vce_max_v = vce_q4
end
if vce_q5 > vce_max_v
  let vce_max_v = vce_q5
end
if vce_q6 > vce_max_v
  let vce_max_v = vce_q6
end
print vce_q1 vce_q2 vce_q3 vce_q4 vce_q5 vce_q6 vce_max_v
echo $&vce_max_v > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
