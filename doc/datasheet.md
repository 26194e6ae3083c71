# lna9g5 sizing datasheet

The sizing of lna9g5 as `make design` writes it, that is
`lambdamatch size -f0 9.5G -rs 50 -vcc 2.5 -icc 8m -parasitics designs/lna9g5/parasitics.tcl`,
with the HBT tables of sweep/, at commit f8f8dd9. The measured rows of the
extracted block are in the README (`signoff run signoff/lna9g5.toml`).

## Elements

| element | value | drawn |
|---|---|---|
| Q1 | 5 x Nx 2 | 5 npn13G2 in parallel |
| Q2 | Nx 10 | npn13G2 |
| Q3, Q4, Q5, Q6 | Nx 1 | npn13G2 |
| LG | 1.512 nH | inductor2 w 8 um s 2.1 um d 163 um, 2 turns |
| LE | 110.1 pH | inductor2 w 8 um s 2.1 um d 50 um, 1 turn |
| L1 | 1.302 nH | inductor2 w 8 um s 2.1 um d 143 um, 2 turns |
| C2 | 2.419 pF | cmim 40.11 um x 40.11 um |
| CEX | 106.2 fF | cmim 8.36 um x 8.36 um |
| CBYP | 4 pF | cmim 51.59 um x 51.59 um |
| C1 | 181.3 fF | cmim 10.94 um x 10.94 um |
| CDEC | 28 pF | 4 x cmim 68.26 um x 68.26 um |
| CDAMP | 4 pF | cmim 51.59 um x 51.59 um |
| CCOMP | 1 pF | cmim 25.77 um x 25.77 um |
| CB3 | 500 fF | cmim 18.21 um x 18.21 um |
| R1, R3 | 1.719 kohm | rppd 2 um wide, 13 um long |
| R2 | 300 ohm | rppd 2 um wide, 2.045 um long |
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

Rbias x C2 is 21.77 ns; the benches settle for a count of it.

## Q1's emitter from the tables

At the aimed 5.28 mA (0.66 of `-icc`), from the tables at 9.5 GHz, for the five
instances in parallel:

| Q1 | Jc | typ | fast | slow |
|---|---|---|---|---|
| 5 x Nx 1 | 16.76 mA/um2 | NFmin 0.72 dB, Ropt 352 ohm | 0.32 dB, 448 ohm | 1.51 dB, 276 ohm |
| 5 x Nx 2 | 8.38 mA/um2 | NFmin 0.54 dB, Ropt 241 ohm | 0.25 dB, 290 ohm | 1.12 dB, 196 ohm |

Nx = 2 puts Ropt nearest 50 ohm at the worst corner of the tables. Q1's area
stays at or under Q2's (Nx 10), so Nx 3 and more are not weighed.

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
| typ | 4.701 mA, 7.46 mA/um2 | 48.1 ohm | 50.4 ohm | 1.38 dB | 1.11 dB | 19.41 dB | 18.70 dB |
| fast | 4.743 mA, 7.53 mA/um2 | 59.5 ohm | 60.1 ohm | 0.90 dB | 0.72 dB | 20.50 dB | 20.07 dB |
| slow | 4.637 mA, 7.36 mA/um2 | 38.3 ohm | 42.8 ohm | 2.14 dB | 1.80 dB | 18.07 dB | 16.95 dB |

tests/size.test holds each within its bound at every corner (size-proof-zin:
15 %; size-proof-nf: 0.5 dB; size-proof-gain: 2 dB).

How each is worked (lib/size.tcl, `size::estimates`):

- Re(Zin): the input as a network of the table's figures for the five
  instances. The device is Zbe + Ze + gm Zbe Ze, with Zbe from Cpi, Cex and the
  base-emitter wiring, and Ze LE's inductance and loss beside e1's wiring to
  ground. Cmu and b1's wiring shunt the base; then come LG with its loss, g1's
  wiring and C2. The simpler wT Le plus the spirals' loss, with
  wT = gm / (Cpi + Cmu + Cex), read 64.1, 82.6 and 49.2 ohm, 15 to 37 % high; by
  a hand calculation at typ the shunt at the base takes about a fifth of the
  real part.
- NF: the five instances' Fmin + Rn / Gs |Ys - Yopt|^2, with Zopt moved by
  -j w Le for the emitter's lossless feedback and Ys the source as the base sees
  it through C2, g1's wiring, LG and b1's wiring, plus LG's loss at the corner's
  temperature, against a source at 290 K. The estimate is 0.18 to 0.34 dB over
  ngspice; where the difference comes from was not traced.
- Gain: the collector current that the source drives through that network,
  into R2 in parallel with L1's loss resistance w L1 Q(L1), shared with a
  matched load: G = |ic / vs|^2 Rs R2'. It is 0.4 to 1.1 dB over S21. It leaves
  out Q2's current gain, the cascode node's capacitance and the loss of the
  output match; which of them makes the difference was not traced.

Nx, the estimates and the tables come from `sweep`; the bias, Le, Lg, C2, L1, C1
and the compensation still come from `size`'s own ngspice runs, and Cex from a
small run at the typical corner (lambdamatch:size:command in signoff/pending).
