# written by: tclsh lib/parasitics.tcl write build/extracted/lna9g5.spice designs/lna9g5/parasitics.tcl (make parasitics)
# Wiring capacitance in farads of the nets that tune the block, from the extracted
# top cell: a net alone sums its capacitors to every other net, a pair of nets the
# capacitors between them. lambdamatch size -parasitics reads it; a test in make
# test fails when the extraction moves past
# 10 % (or 2 fF) from it.
RFIN 1.5470e-14
g1 2.7113e-14
b1 1.5216e-14
e1 2.2757e-14
c2 5.1460e-14
RFOUT 9.5980e-15
b1 e1 6.5652e-15
RFIN e1 2.4239e-18
RFIN g1 4.8993e-15
c2 RFOUT 1.2636e-15
