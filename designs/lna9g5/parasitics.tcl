# written by: tclsh lib/parasitics.tcl write build/extracted/lna9g5.spice designs/lna9g5/parasitics.tcl (make parasitics)
# Wiring capacitance in farads of the nets that tune the block, from the extracted
# top cell: a net alone sums its capacitors to every other net, a pair of nets the
# capacitors between them. lambdamatch size -parasitics reads it; a test in make
# test fails when the extraction moves past
# 10 % (or 2 fF) from it.
RFIN 9.6889e-15
g1 2.4640e-14
b1 1.3363e-14
e1 1.7817e-14
c2 4.5663e-14
RFOUT 6.6002e-14
b1 e1 6.6363e-15
g1 b1 1.5607e-15
g1 e1 8.3953e-17
RFIN g1 3.8791e-15
c2 RFOUT 1.7179e-15
