# lambdamatch draft sizing, written before `size` existed, for layout and emit tests
f0 9.5e9
rs 50
vcc 2.5
q1 {nx 8}
q2 {nx 8}
q3 {nx 1}
q4 {nx 1}
q5 {nx 1}
q6 {nx 1}
lg {l 1.9e-9 w 5e-6 s 2.1e-6 d 100e-6 nr_r 2}
le {l 60e-12 w 3e-6 s 2.1e-6 d 26e-6 nr_r 1}
l1 {l 1.85e-9 w 5e-6 s 2.1e-6 d 100e-6 nr_r 2}
c2 {c 2e-12 w 36.5e-6 l 36.5e-6}
cex {c 80e-15 w 7.3e-6 l 7.3e-6}
cbyp {c 2e-12 w 36.5e-6 l 36.5e-6}
c1 {c 190e-15 w 11.2e-6 l 11.2e-6}
cdec {c 4e-12 w 51.6e-6 l 51.6e-6}
cdamp {c 4e-12 w 51.6e-6 l 51.6e-6}
ccomp {c 1e-12 w 25.8e-6 l 25.8e-6}
cb3 {c 0.5e-12 w 18.2e-6 l 18.2e-6}
r1 {r 1600 w 1e-6 l 6.1e-6 b 0}
r3 {r 1600 w 1e-6 l 6.1e-6 b 0}
r2 {r 230 w 2e-6 l 1.7e-6 b 0}
rout {r 1000 w 1e-6 l 3.6e-6 b 0}
rdamp {r 10 w 20e-6 l 0.8e-6 b 0}
rb1 {r 3000 w 1e-6 l 11.5e-6 b 0}
rb3 {r 24000 w 1e-6 l 92e-6 b 0}
rref {r 15000 w 1e-6 l 57e-6 b 0}
rf {r 20000 w 1e-6 l 77e-6 b 0}
mp1 {w 10e-6 l 1e-6 ng 1}
mp2 {w 140e-6 l 1e-6 ng 14}
mf {w 40e-6 l 1e-6 ng 4}
