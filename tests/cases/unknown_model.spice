* unknown_model: lna9g5 with a device whose model the kit does not have, so every run fails
.subckt lna9g5 RFIN RFOUT VCC VSS
XR1 VCC VSS VSS rppd_missing w=2e-06 l=1e-05 m=1 b=0
RIN RFIN VSS 50
ROUT RFOUT VSS 50
.ends
