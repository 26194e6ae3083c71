# written by: tclsh lib/parasitics.tcl write build/extracted/lna9g5.spice designs/lna9g5/parasitics.tcl (make parasitics)
# Wiring capacitance in farads of the nets that tune the block, from the extracted
# top cell: a net alone sums its capacitors to every other net, a pair of nets the
# capacitors between them. lambdamatch size -parasitics reads it; a test in make
# test fails when the extraction moves past
# 10 % (or 2 fF) from it.
RFIN 1.4496e-14
g1 2.6751e-14
b1 1.5471e-14
e1 2.2699e-14
c2 5.6619e-14
RFOUT 9.5090e-15
b1 e1 6.6924e-15
g1 b1 1.5715e-15
g1 e1 8.6835e-17
RFIN g1 3.6028e-15
c2 RFOUT 1.3337e-15
