v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna9g5 supply current} -200 -300 0 0 0.5 0.5 {}
T {written by lambdamatch emit from benches/supply.spice, which it runs as} -200 -330 0 0 0.3 0.3 {}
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
let icc_ma = -i(vcc) * 1000
print icc_ma
let icc_ma_in_a = icc_ma / 1000
echo $&icc_ma_in_a > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
