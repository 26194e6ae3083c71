v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna9g5 S parameters from 0.5 to 30 GHz} -200 -300 0 0 0.5 0.5 {}
T {written by lambdamatch emit from benches/sp.spice, which it runs as} -200 -330 0 0 0.3 0.3 {}
C {lna9g5.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=rfin}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=rfout}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 60 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/vsource.sym} 300 -150 0 0 {name=vcc value="CACE\{vdd\}"}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l5 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l6 sig_type=std_logic lab=0}
C {devices/vsource.sym} 420 -150 0 0 {name=vp1 value="dc 0 ac 1 portnum 1 z0 50.0"}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l7 sig_type=std_logic lab=rfin}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/vsource.sym} 540 -150 0 0 {name=vp2 value="dc 0 ac 0 portnum 2 z0 50.0"}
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
sp lin 296 0.5e9 30e9
let s11db = db(s_1_1)
let s21db = db(s_2_1)
let s22db = db(s_2_2)
let s12db = db(s_1_2)
let s21_db = s21db[90]
let s22_db = s22db[90]
let s12_db = s12db[90]
let band = s11db[85,95]
let s11_max_db = vecmax(band)
* Edwards-Sinsky mu over the whole sweep
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * conj(s_1_1)) + mag(s_1_2 * s_2_1))
let mu_min = vecmin(mu)
print s21_db s11_max_db s22_db s12_db mu_min
* The whole sweep in dB, for the tests that read where S22 is least
set wr_singlescale
set wr_vecnames
wrdata sweep.txt s11db s21db s22db s12db
echo $&s21_db $&s11_max_db $&s22_db $&s12_db $&mu_min > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
