v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna9g5 input 1 dB compression and peak VCE under drive at f0} -200 -300 0 0 0.5 0.5 {}
T {written by lambdamatch emit from benches/p1db.spice, which it runs as} -200 -330 0 0 0.3 0.3 {}
C {lna9g5.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=rfin}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=rfout}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 60 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/vsource.sym} 300 -150 0 0 {name=vcc value="CACE\{vdd\}"}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l5 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 300 -120 0 0 {name=l6 sig_type=std_logic lab=0}
T {Available power P from the source: EMF amplitude sqrt(8 Rs P)} -200 60 0 0 0.3 0.3 {}
C {devices/vsource.sym} 420 -150 0 0 {name=vs value="dc 0 sin(0 1e-4 9.5e+09)"}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l7 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/res.sym} 540 -150 0 0 {name=rsrc value="50.0" m=1}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l9 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 540 -120 0 0 {name=l10 sig_type=std_logic lab=rfin}
C {devices/res.sym} 660 -150 0 0 {name=rload value="50.0" m=1}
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
save v(rfout) v(xdut.c2) v(xdut.c3) v(xdut.d4) v(xdut.d5) v(xdut.e1) v(xdut.x1) v(xdut.x3)
setplot const
let rs = 50.0
let f0 = 9.5e+09
let tstep = 1 / (32 * f0)
let first = 32288
let last = 32799
let tstop = (last + 1) * tstep
* stage 0 small signal, 1 drive level, 2 stepping up, 3 bisecting, 4 done
let stage = 0
let level = -40
let bisections = 0
let lo = -40
let hi = 99
let gain_lo_db = 0
let gain_hi_db = 0
let gain_ss_db = 0
let vout_ss_v = 0
let vout_lo_v = 0
let vout_hi_v = 0
let vce_peak_v = 0
let p1db_levels = 0
while stage < 4
  let emf = sqrt(8 * rs * 1e-3 * 10^(level / 10))
  alter @vs[sin] = [ 0 $&emf $&f0 ]
  destroy all
  tran $&tstep $&tstop 0 $&tstep
  * linearize writes a second plot, tran2, which the const plot reads below.
  * A let in tran2 of a name that const holds would overwrite const's vector.
  linearize
  let wt = 2 * pi * f0 * time[$&first,$&last]
  let vo = v(rfout)[$&first,$&last]
  let cosine = 2 * mean(vo * cos(wt))
  let sine = 2 * mean(vo * sin(wt))
  let amplitude = sqrt(cosine^2 + sine^2)
  let gain = 10 * log10(amplitude^2 / (2 * rs) / (1e-3 * 10^(level / 10)))
let vce_q1 = vecmax(v(xdut.x1) - v(xdut.e1))
let vce_q2 = vecmax(v(xdut.c2) - v(xdut.x1))
let vce_q3 = vecmax(v(xdut.x3))
let vce_q4 = vecmax(v(xdut.d4) - v(xdut.d5))
let vce_q5 = vecmax(v(xdut.d5))
let vce_q6 = vecmax(v(xdut.c3) - v(xdut.x3))
let vce_level_v = vce_q1
if vce_q2 > vce_level_v
  let vce_level_v = vce_q2
end
if vce_q3 > vce_level_v
  let vce_level_v = vce_q3
end
if vce_q4 > vce_level_v
  let vce_level_v = vce_q4
end
if vce_q5 > vce_level_v
  let vce_level_v = vce_q5
end
if vce_q6 > vce_level_v
  let vce_level_v = vce_q6
end
  setplot const
  let p1db_levels = p1db_levels + 1
  let g = tran2.gain
  let vout = tran2.amplitude
  echo p1db: level $&level dBm output $&vout V gain $&g dB
  if stage = 0
    let gain_ss_db = g
    let vout_ss_v = vout
    let gain_lo_db = g
    let vout_lo_v = vout
    let level = -20
    let stage = 1
  else
    if stage = 1
      let vce_peak_v = tran2.vce_level_v
    end
    if g > gain_ss_db - 1
      let lo = level
      let gain_lo_db = g
      let vout_lo_v = vout
    else
      let hi = level
      let gain_hi_db = g
      let vout_hi_v = vout
    end
    if stage < 3
      if hi > 90
        if level < 0
          let level = level + 5
          let stage = 2
        else
          let stage = 4
        end
      else
        let stage = 3
      end
    end
    if stage = 3
      if bisections < 4
        let level = (lo + hi) / 2
        let bisections = bisections + 1
      else
        let stage = 4
      end
    end
  end
end
* Interpolate in dB between the last level under compression and the first past it
if hi > 90
  echo p1db: no compression up to 0 dBm, ip1db_dbm is printed as 0
  let ip1db_dbm = 0
else
  let ip1db_dbm = lo + (hi - lo) * (gain_lo_db - (gain_ss_db - 1)) / (gain_lo_db - gain_hi_db)
end
let p1db_lo_dbm = lo
let p1db_hi_dbm = hi
print gain_ss_db ip1db_dbm vce_peak_v p1db_lo_dbm p1db_hi_dbm vout_ss_v vout_lo_v vout_hi_v p1db_levels
echo $&gain_ss_db $&ip1db_dbm > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
