* lna9g5 S parameters from 0.5 to 30 GHz
xdut rfin rfout vcc 0 lna9g5
* Bond wire of 500 pH from the board supply
vcc vsupply 0 {vdd}
lwire vsupply vcc 5e-10
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50.0
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50.0
.control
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
.endc
.end
