# HBT tables: lambdamatch sweep

`lambdamatch sweep npn13G2 -nx 1:8 -vce 1.0 -corners {typ fast slow}` writes,
for each corner, a table of the kit's npn13G2 against collector current density
and an SVG plot of it. `make sweep` runs that command into build/sweep, and
sweep/ holds the committed copy (copy build/sweep/*.csv and *.svg there after a
change). Signoff's rebuilt check holds the committed files equal to a fresh
`make sweep`, which `make test` runs before signoff. `size` does not read the
tables yet; that is the next issue (lambdamatch:size:command in signoff/pending).

## What a job does

Each job is one Nx at one corner, one ngspice process with one thread in its own
folder (DIR/runs/npn13G2-CORNER-nxN), as many at once as `-j` (the number of
cores by default). A progress line is printed as each job ends. A job that fails
fails the sweep, and no table is written.

The corners are the specification's pairs of HBT corner and temperature: typ is
hbt_typ at 27 C, fast hbt_bcs at -40 C and slow hbt_wcs at 125 C.

The HBT sits between two ideal bias tees (DC through 1 H, the ports through
1 F), so that VCE is the `-vce` value and the Y parameters are the device's
alone. The emitter is grounded. For each of 21 collector current densities,
log-spaced from 0.1 to 80 mA/um2 over the emitter area Nx x 0.07 um x 0.9 um, the
job sets VBE by Newton steps on the simulated slope of ln(Ic) until Ic is within
0.01 % of its target, then writes to points.txt:

| figure | from |
|---|---|
| Ic, Ib, VBE, beta = Ic / Ib | the operating point |
| Cpi = Im(Y11 + Y12) / w, Cmu = -Im(Y12) / w | `sp` at each frequency of `-f` |
| NFmin, Rn, SOpt | `sp` with noise at each frequency |
| gm = Re(Y21) | `sp` at 10 MHz |
| fT | `sp` from 10 MHz to 200 GHz, five points a decade: f x \|h21\| at the point whose slopes to both neighbours are within 1.5 dB per decade of -20 and where \|h21\| is nearest 5 (and at least 2) |

Gopt and Bopt are the optimum source admittance, (1 - SOpt) / (1 + SOpt) / 50 ohm.
Above the 80 mA/um2 end, fT has fallen well past its peak (about 41 mA/um2 at each
corner).

## The noise reference

ngspice's `sp` analysis refers NF, NFmin and Rn to the circuit's temperature: a
50 ohm resistor in series between two 50 ohm ports reads 3.01 dB at any
temperature, where a source at 290 K sees 1 + (398.15 / 290) x 1 = 2.373,
3.753 dB, at 125 C (sweep.test sweep-ref-3). The noise figure is defined
against a source at 290 K, as the specification's noise bench takes it. The
tables therefore hold F - 1 and Rn scaled by T / 290 K: by 0.804 at the fast
corner, 1.035 at typ and 1.373 at the slow corner. Without the scaling, NFmin at
the slow corner would read about 0.27 dB low at 7.7 mA/um2.

## Proofs

Both proofs are in tests/sweep.test and run in `make test`.

- fT (sweep-proof-ft): at Nx = 4 and 9.5 GHz, at the row nearest 1 mA/um2, fT
  from h21 against gm / (2 pi (Cpi + Cmu)) from the same row: ratios 0.969 (typ),
  0.961 (fast) and 0.981 (slow), within 10 %. The quasi-static formula leaves out
  the collector delay and the emitter and base resistance, which grow with
  current: at 41 mA/um2 it reads 0.84 (typ), 0.80 (fast) and 0.89 (slow) of h21's
  fT, so the proof is made at the low current where the formula holds.
- NFmin (sweep-proof-nfmin): at the slow corner, Nx = 8, the row nearest
  7.7 mA/um2 and 9.5 GHz, nine `.noise` runs with a noiseless source resistor and
  reactance (Gs at half, once and twice the table's Gopt, Bs at Bopt and Gopt
  either side), a noiseless 50 ohm load and F = 1 + vn^2 / (4 k 290 K Rs), are
  fitted by least squares to F = Fmin + Rn / Gs |Ys - Yopt|^2 (linear in four
  unknowns once multiplied by Gs). The fit reads NFmin 1.104 dB, the table
  1.104 dB (within 0.2 dB), Rn 42.7 against 42.8 ohm and Yopt 3.114 - j 1.542
  against 3.115 - j 1.535 mS. This shows that ngspice prints NFmin in dB (a linear
  figure under 1 could not be a noise factor) and, with sweep-ref-3, what its
  reference temperature is. The first `.noise` run of a deck read wrong unless an
  operating point was run before it, so the source-pull deck runs one first.
- gm (sweep-gm-1): at the lowest current, gm against Ic / (kT/q), within 10 %:
  0.965 (typ), 0.974 (fast), 0.951 (slow).

sweep.test also checks the arguments (an Nx outside 1 to 10, an unknown device,
corner or kit, a frequency without a suffix), the table reader (a missing file,
an empty file, a short row, a non-number, other columns, no rows), the least
NFmin and the peak fT in either order of two rows, the fT reading on a made-up
one-pole h21, the fit on points made from known noise parameters, and that a
failing ngspice fails the sweep with no table written.

These figures are from `LAMBDAMATCH_FULL=1 tclsh tests/all.tcl -file sweep.test`
on the committed tables.

## Results

From the committed tables:

| corner | peak fT | at | least NFmin | at |
|---|---|---|---|---|
| typ | 350.3 GHz | Nx = 5, 41 mA/um2 | 0.314 dB | Nx = 1, 1.45 mA/um2, 5.8 GHz |
| fast | 491.5 GHz | Nx = 8, 41 mA/um2 | 0.146 dB | Nx = 1, 1.45 mA/um2, 5.8 GHz |
| slow | 242.5 GHz | Nx = 5, 41 mA/um2 | 0.656 dB | Nx = 1, 1.04 mA/um2, 5.8 GHz |

The peak fT of each Nx lies within 1.5 % of the others at a corner, always at
41 mA/um2, so the Nx named above is picked by a hair. The tables leave out the substrate and the wiring: they are the model's
intrinsic device with its own parasitics, at a fixed VCE, and NFmin is the
device's alone.
