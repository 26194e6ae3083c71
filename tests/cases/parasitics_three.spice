* Hand case for the wiring capacitance reader: three capacitors on the tuned nets
* a and b, one of them written on a continuation line, and one between two other nets.
* a sums 10 fF to VSS and 2.5 fF to x: 12.5 fF. a to b is 5 fF. b has no other.
.subckt blk a b VSS
C1 a VSS 10f
C2 b a
+ 5e-15
C3 x a 2.5f
C4 x VSS 7f
R1 b VSS 50
.ends blk
