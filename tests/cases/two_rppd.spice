* two_rppd: supply current through two rppd in series, RFIN terminated by rppd and cap_cmim
.subckt lna9g5 RFIN RFOUT VCC VSS
XR1 VCC mid VSS rppd w=2e-06 l=1e-05 m=1 b=0
XR2 mid VSS VSS rppd w=4e-06 l=2e-05 m=1 b=0
XR3 RFIN VSS VSS rppd w=1e-05 l=2e-06 m=1 b=0
XC3 RFIN VSS cap_cmim w=1e-05 l=1e-05 m=1
* A weak path through keeps S12 and S21 above zero for the sp bench
RTHRU RFIN RFOUT 10k
ROUT RFOUT VSS 50
.ends
