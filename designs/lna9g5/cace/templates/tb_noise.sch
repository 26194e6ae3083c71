v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna9g5 noise figure at f0} -200 -300 0 0 0.5 0.5 {}
T {written by lambdamatch emit from benches/noise.spice, which it runs as} -200 -330 0 0 0.3 0.3 {}
C {lna9g5.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=rfin}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=rfout}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 60 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/vsource.sym} 300 -150 0 0 {name=vcc value="CACE\{vdd\}"}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l5 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l6 sig_type=std_logic lab=0}
T {Noiseless source and load: NF is referred to a 290 K source, whatever the circuit temperature} -200 60 0 0 0.3 0.3 {}
C {devices/vsource.sym} 420 -150 0 0 {name=vs value="dc 0 ac 1"}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l7 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/res.sym} 540 -150 0 0 {name=rsrc value="50.0 noisy=0" m=1}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l9 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 540 -120 0 0 {name=l10 sig_type=std_logic lab=rfin}
C {devices/res.sym} 660 -150 0 0 {name=rload value="50.0 noisy=0" m=1}
C {devices/lab_pin.sym} 660 -180 0 0 {name=l11 sig_type=std_logic lab=rfout}
C {devices/lab_pin.sym} 660 -120 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -200 100 0 0 {name=models only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerHBT.lib CACE\{corner_hbt\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerRES.lib CACE\{corner_res\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerCAP.lib CACE\{corner_cap\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOShv.lib CACE\{corner_mos\}
.temp CACE\{temperature\}
.include CACE\{root\}/../../models/inductor.spice
.include CACE\{DUT_path\}"}
C {devices/code_shown.sym} -200 200 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
noise v(rfout) vs lin 1 9500000000.0 9500000000.0
setplot noise1
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50.0))
print nf_db
echo $&nf_db > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
