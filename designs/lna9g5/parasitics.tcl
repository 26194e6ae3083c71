# written by: tclsh lib/parasitics.tcl write build/extracted/lna9g5.spice designs/lna9g5/parasitics.tcl (make parasitics)
# Wiring capacitance in farads of the nets that tune the block, from the extracted
# top cell: a net alone sums its capacitors to every other net, a pair of nets the
# capacitors between them. lambdamatch size -parasitics reads it; a test in make
# test fails when the extraction moves past
# 10 % (or 2 fF) from it.
RFIN 1.0008e-14
g1 2.5214e-14
b1 1.3797e-14
e1 2.1213e-14
c2 5.5332e-14
RFOUT 6.6006e-14
b1 e1 6.7309e-15
g1 b1 1.5618e-15
g1 e1 8.4380e-17
RFIN g1 4.4500e-15
c2 RFOUT 1.7135e-15
