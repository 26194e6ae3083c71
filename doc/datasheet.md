# lna9g5 datasheet

The sizing of lna9g5 as `make design` writes it, that is
`lambdamatch size -f0 9.5G -rs 50 -vcc 2.5 -icc 8m -parasitics designs/lna9g5/parasitics.tcl`,
with the HBT tables of sweep/, at commit b874731. The measured rows of the
extracted block are in the README (`signoff run signoff/lna9g5.toml`).

## The extracted block

`signoff run signoff/lna9g5.toml` at commit b874731 passed every row (SIGNOFF
PASS); the README gives the worst value of each row. The binding rows at each
corner, from that run's values (`make datasheet`, which runs
`tclsh lib/datasheet.tcl`, wrote them to doc/lna9g5_corners.md):

| corner | s21 (dB) | nf (dB) | s11 (dB) | s22 (dB) | icc (mA) | vce (V, vdd=2.75) | stability |
|---|---|---|---|---|---|---|---|
| tt | 18.64 | 1.171 | -18.85 | -32.42 | 5.794 | 1.344 | 1.106 |
| hbt_wcs_res_wcs_cap_wcs | 16.6 | 1.894 | -11.7 | -17.23 | 5.311 | 1.329 | 1.095 |
| hbt_wcs_res_wcs_cap_bcs | 17.2 | 1.851 | -15.07 | -30.78 | 5.311 | 1.329 | 1.095 |
| hbt_wcs_res_bcs_cap_wcs | 16.46 | 1.94 | -12.54 | -22.63 | 6.27 | 1.328 | 1.116 |
| hbt_wcs_res_bcs_cap_bcs | 16.94 | 1.898 | -16.44 | -21.69 | 6.27 | 1.328 | 1.116 |
| hbt_bcs_res_wcs_cap_wcs | 19.9 | 0.773 | -17.98 | -18.61 | 5.374 | 1.352 | 1.097 |
| hbt_bcs_res_wcs_cap_bcs | 20.36 | 0.7657 | -12.95 | -24.31 | 5.374 | 1.352 | 1.097 |
| hbt_bcs_res_bcs_cap_wcs | 19.67 | 0.778 | -16.97 | -25.57 | 6.394 | 1.35 | 1.118 |
| hbt_bcs_res_bcs_cap_bcs | 20.01 | 0.771 | -12.66 | -19.74 | 6.394 | 1.35 | 1.118 |

The layout is 626.5 um x 422.1 um, 264,427 um2 (signoff's figure
lna9g5.area_um2).

![S parameters and NF of the extracted block at tt](lna9g5_sparams.svg)

The plot is the sp bench (S11, S21, S22, S12 from 2 to 20 GHz) and the noise
bench swept from 6 to 13 GHz, both at tt on the extracted netlist of b874731,
drawn by `make datasheet`.

![layout of lna9g5](lna9g5_layout.png)

The picture is `klayout -zz` with lib/klayout/layout_png.py and the kit's layer
properties, on the GDS of b874731 (`make datasheet`).

## Elements

| element | value | drawn |
|---|---|---|
| Q1 | 5 x Nx 2 | 5 npn13G2 in parallel |
| Q2 | Nx 10 | npn13G2 |
| Q3, Q4, Q5, Q6 | Nx 1 | npn13G2 |
| LG | 1.603 nH | inductor2 w 5 um s 2.1 um d 85 um, 3 turns |
| LE | 100.1 pH | inductor2 w 8 um s 2.1 um d 46 um, 1 turn |
| L1 | 1.302 nH | inductor2 w 8 um s 2.1 um d 143 um, 2 turns |
| C2 | 2.949 pF | cmim 44.29 um x 44.29 um |
| CEX | 95.47 fF | cmim 7.925 um x 7.925 um |
| CBYP | 4 pF | cmim 51.59 um x 51.59 um |
| C1 | 189.6 fF | cmim 11.19 um x 11.19 um |
| CDEC | 28 pF | 4 x cmim 68.26 um x 68.26 um |
| CDAMP | 4 pF | cmim 51.59 um x 51.59 um |
| CCOMP | 1 pF | cmim 25.77 um x 25.77 um |
| CB3 | 500 fF | cmim 18.21 um x 18.21 um |
| R1, R3 | 1.719 kohm | rppd 2 um wide, 13 um long |
| R2 | 275 ohm | rppd 2 um wide, 1.85 um long |
| RFEED | 110 ohm | rppd 20 um wide, 8.195 um long |
| RBLEED | 6 kohm | rppd 1 um wide, 22.95 um long |
| ROUT | 1 kohm | rppd 1 um wide, 3.6 um long |
| RDAMP | 10 ohm | rppd 20 um wide, 500 nm long |
| RB1 | 9 kohm | rppd 500 nm wide, 17.25 um long |
| RB3 | 90 kohm | rppd 500 nm wide, 174.9 um long |
| RREF | 16.07 kohm | rppd 1 um wide, 61.9 um long |
| RF | 17 kohm | rppd 1 um wide, 65.51 um long |
| MP1 | 40 um / 1 um | 4 fingers |
| MP2 | 210 um / 1 um | 21 fingers |
| MF | 40 um / 1 um | 4 fingers |

Rbias x C2 is 26.54 ns; the benches settle for a count of it.

## Q1's emitter from the tables

At the aimed 5.28 mA (0.66 of `-icc`), from the tables at 9.5 GHz, for the five
instances in parallel:

| Q1 | Jc | typ | fast | slow |
|---|---|---|---|---|
| 5 x Nx 1 | 16.76 mA/um2 | NFmin 0.72 dB, Ropt 352 ohm | 0.32 dB, 448 ohm | 1.51 dB, 276 ohm |
| 5 x Nx 2 | 8.38 mA/um2 | NFmin 0.54 dB, Ropt 241 ohm | 0.25 dB, 290 ohm | 1.12 dB, 196 ohm |

Nx = 2 puts Ropt nearest 50 ohm at the worst corner of the tables. Q1's area
stays at or under Q2's (Nx 10), so Nx 3 and more are not weighed.

## The input between the corners

Cex comes from the tables at Q1's current at each table corner under the sized
bias (operating points with ideal coils):

| corner | Q1 | gm | Cpi + Cmu | fT | effective fT with Cex |
|---|---|---|---|---|---|
| typ | 4.748 mA, 7.54 mA/um2 | 97.05 mS | 70.33 fF | 219.6 GHz | 93.16 GHz |
| fast | 4.848 mA, 7.69 mA/um2 | 122.4 mS | 63.26 fF | 307.9 GHz | 122.7 GHz |
| slow | 4.655 mA, 7.39 mA/um2 | 76.15 mS | 78.38 fF | 154.6 GHz | 69.71 GHz |

At the midpoints of the corners' extremes (99.26 mS, 70.82 fF), Cex = 95.47 fF
brings the effective fT to 10 f0 (95 GHz). LE (100.1 pH) is the clean spiral
with the least worst mismatch of Re(Zin) to Rs over the nine corners of the
specification (40.8 ohm at hbt_wcs_res_wcs_cap_wcs to 61.6 ohm at
hbt_bcs_res_bcs_cap_bcs). C2 is set for -3 ohm of input reactance at typical
(2.42 pF) and then searched for the least worst S11 from 9 to 10 GHz over the
nine corners, at most 3 pF: 2.949 pF, worst -11.54 dB at hbt_bcs_res_bcs_cap_bcs
in the sizing's decks, against -11.21 dB centred at typical. That keeps more
than 1 dB under the s11 limit, so Cex is not raised. doc/design_review.rst
(Sizing between the corners) gives the search's ceiling and a probe of the
raise.

## Currents at every corner

| corner | Icc | Ic1 | VCE at 2.75 V |
|---|---|---|---|
| tt | 5.833 mA | 4.748 mA | 1.343 V |
| hbt_wcs_res_wcs_cap_wcs, cap_bcs | 5.324 mA | 4.304 mA | 1.326 V |
| hbt_wcs_res_bcs_cap_wcs, cap_bcs | 6.288 mA | 5.068 mA | 1.325 V |
| hbt_bcs_res_wcs_cap_wcs, cap_bcs | 5.450 mA | 4.462 mA | 1.352 V |
| hbt_bcs_res_bcs_cap_wcs, cap_bcs | 6.497 mA | 5.309 mA | 1.350 V |

The worst corner draws 6.497 mA, and 7.781 mA with three sigma of 30 mismatch
samples there, against the 8 mA limit. These are the schematic's figures;
the extracted block's are in the README.

## Estimates beside ngspice

`size` works each estimate from the tables at Q1's current at the tables'
corners (typ: hbt_typ at 27 C; fast: hbt_bcs at -40 C; slow: hbt_wcs at
125 C; res and cap typical), and ngspice's figure is the same block, with its
bias network, spiral models and wiring capacitance, at the same corner.

| corner | Q1 | Re(Zin) estimate | ngspice | NF estimate | ngspice | gain estimate | ngspice S21 |
|---|---|---|---|---|---|---|---|
| typ | 4.709 mA, 7.47 mA/um2 | 47.3 ohm | 50.3 ohm | 1.44 dB | 1.15 dB | 19.68 dB | 18.95 dB |
| fast | 4.759 mA, 7.55 mA/um2 | 58.2 ohm | 59.8 ohm | 0.96 dB | 0.75 dB | 20.83 dB | 20.39 dB |
| slow | 4.639 mA, 7.36 mA/um2 | 37.9 ohm | 43.1 ohm | 2.21 dB | 1.86 dB | 18.27 dB | 17.12 dB |

tests/size.test holds each within its bound at every corner (size-proof-zin:
15 %; size-proof-nf: 0.5 dB; size-proof-gain: 2 dB).

How each is worked (lib/size.tcl, `size::estimates`):

- Re(Zin): the input as a network of the table's figures for the five
  instances. The device is Zbe + Ze + gm Zbe Ze, with Zbe from Cpi, Cex and the
  base-emitter wiring, and Ze LE's inductance and loss beside e1's wiring to
  ground. Cmu and b1's wiring shunt the base; then come LG with its loss, g1's
  wiring and C2. The simpler wT Le plus the spirals' loss, with
  wT = gm / (Cpi + Cmu + Cex), read 64.1, 82.6 and 49.2 ohm, 15 to 37 % high,
  on the sizing of commit f8f8dd9 (not worked again for this one); by a hand
  calculation at typ the shunt at the base takes about a fifth of the real
  part.
- NF: the five instances' Fmin + Rn / Gs |Ys - Yopt|^2, with Zopt moved by
  -j w Le for the emitter's lossless feedback and Ys the source as the base sees
  it through C2, g1's wiring, LG and b1's wiring, plus LG's loss at the corner's
  temperature, against a source at 290 K. The estimate is 0.21 to 0.35 dB over
  ngspice; where the difference comes from was not traced.
- Gain: the collector current that the source drives through that network,
  into R2 in parallel with L1's loss resistance w L1 Q(L1), shared with a
  matched load: G = |ic / vs|^2 Rs R2'. It is 0.4 to 1.2 dB over S21. It leaves
  out Q2's current gain, the cascode node's capacitance and the loss of the
  output match; which of them makes the difference was not traced.

Nx, Cex, the estimates and the tables come from `sweep`; the bias, Le, Lg,
C2, L1, C1 and the compensation come from `size`'s ngspice runs of the whole
block.
