# Charge-collection model of a heavy-ion strike on Q2

There is no TCAD here. The current that a strike drives from Q2's collector
into its substrate comes from the model below, written in lib/charge.tcl. It
is a model and not silicon: every constant is named with its unit and its
source, and what it leaves out is listed at the end. *Modeling Single-Event
Transients in SiGe HBT Low-Noise Amplifiers Incorporating a Look-Up Table
Approach* (section 3) builds its 2-D table of I_SET against time and the CB
collector voltage from TCAD runs. This project builds the same kind of table
from this model.

## The model

| quantity | model | constants and their sources |
|---|---|---|
| charge per micron | LET x rho_Si / E_pair x q | rho_Si = 2329 mg/cm3 (silicon's density, 2.329 g/cm3); E_pair = 3.6 eV a pair in silicon; q = 1.602176634e-19 C (SI). LET 10 MeV cm2/mg gives 0.1036 pC/um |
| sensitive volume | Q2's collector-substrate junction under its drawn box, 21.6 um along the emitter stripe by 5.3 um (Nx = 10), and the substrate below it to the collection depth | the box from *lambdamatch architecture*, section Models written here, Charge collection |
| substrate doping | NA = 1 / (q mu_p rho) = 2.60e20 /m3 (2.60e14 /cm3) for rho = 50 ohm cm | rho: the target of the substrate resistivity RSBLK, 50 ohm cm (37.5 to 62.5 ohm cm), in the kit's *SG13G2 Process Specification*, Rev. 1.2, section 2.13. The PDF was read through its fonts' ToUnicode maps by a short script written for the purpose and not kept. mu_p = 0.048 m2/Vs, hole mobility in lightly doped silicon at 300 K |
| depletion width W(VC) | one-sided abrupt junction into the substrate: W = sqrt(2 eps_Si (Vbi + VC) / (q NA)) for VC > -Vbi, else 0 | eps_Si = 11.7 eps0; Vbi = 0.8 V, the built-in potential of finding R44 of the design review |
| collection depth d_c(VC) | the depletion width and the funnel below it, the funnel being mu_n / mu_p times W (Hu's funnel length): d_c = (1 + mu_n / mu_p) W | mu_n = 0.135 m2/Vs. At VC = 2.5 V, d_c = 15.4 um (the plan names 13 to 18 um) |
| track length | the chord d_c / cos(angle), with the tilt along the emitter stripe | no deep trench bounds the chord, since SG13G2 has shallow trench isolation only, so it never shrinks from 0 to 15 to 30 degrees (finding R42). At 30 degrees the track moves 8.9 um along the stripe within d_c, inside the box's 21.6 um |
| charge against VC | Q(VC) = charge per micron x chord(VC): the one law of charge against VC | it keeps the built-in potential: at VC = 0 V the charge is sqrt(Vbi / (Vbi + 2.5 V)) = 0.492 of the charge at 2.5 V (0.788 pC against 1.601 pC at LET 10), and it is 0 at VC = -0.8 V |
| time shape | double exponential, I(t) = Q (exp(-t/tf) - exp(-t/tr)) / (tf - tr) from the onset, whose integral is Q | the onset 2 ps after the strike's start and tr = 1 ps: the incidence time and characteristic delay time of the paper's strike (section 3). tf = d_c / v_sat with v_sat = 1e5 m/s, electrons' saturation velocity in silicon: the funnel's drift time, 154 ps at 2.5 V, and at least 5 tr |
| characteristic radius | taken as a parameter (0.05 um by default) and written into each table's header, not used | see below |

## The tables

`make set-tables` runs `tclsh lib/charge.tcl -let "10 50 80" -angle "0 15 30" -out build/set/lut`,
and designs/lna9g5/set/lut holds the committed copies, which signoff's rebuilt
check holds equal to them. Each file, `let<L>_angle<A>.tbl`, has a header with
the command, the model, the strike and its charge. Then comes the time axis: 0
and 60 log-spaced points from 0.1 ps to 2 ns after the onset. Then one row of
currents in A for each collector-substrate voltage VC: -0.8, -0.6, -0.4, -0.2,
0, 0.25, 0.5, 0.75, 1, 1.5, 2, 2.5, 3, 4.5 and 6 V. The rows run that high
because the output rings above VCC after a strike. That makes 61 x 15 = 915
entries. A table of more than 1,000 entries is refused, since the Verilog-A
module that holds it would take too long to compile (charge.test charge-7).
The trapezoid integral of the 2.5 V row at LET 10 is 1.6083 pC against the
model's 1.6008 pC, 0.47 % over (charge.test charge-2).

## The injector

lib/injector.tcl writes a table into a Verilog-A module as constants in chains
of conditions, because OpenVAF has no table model and crashes on arrays, and
compiles it with OpenVAF (`make injector` builds build/set/injector/set_a0,
set_a15 and set_a30 from the LET 10 tables; about 1.6 s each). The module has
the pins c and sub. It reads V(c, sub) and the time since tstart, less the 2 ps
onset. It interpolates the table bilinearly, holding the table's edge outside
it, and drives scale times that current from c into sub. Since the current is
proportional to LET in this model, scale = LET / 10 on the LET 10 table gives
any LET. During the pulse it bounds the time step to 2 % of the time since the
onset, and to no less than 0.01 ps.

`lambdamatch set` places the module of each angle on Q2's collector and
substrate pins, found by connectivity (below), as `nset c2 probe injmod` with a
0 V source from probe to the substrate pin that reads its current.

## Q2's pins and the reading of a strike

lib/strike.tcl finds Q2 by connectivity in the netlist that it is given: the
one npn13G2 (pins C, B, E, S) whose collector is a plate of a MIM capacitor
whose other plate is RFOUT. It returns Q2's collector and substrate nets, c2
and sub! in the extracted netlist and c2 and VSS in the schematic one, and it
fails when it finds no such device or more than one. It also reads a
disturbance (struck output less unstruck output) against a fixed threshold.
The recovery is the time from the strike to the last crossing of the
threshold. The duration is the total time above it, summed over every stretch.
Both come from crossings interpolated linearly between samples (finding R43).
A disturbance that is still over the threshold at the end of a run fails.

## The strikes

`lambdamatch set designs/lna9g5` (lib/set.tcl) writes the tables, compiles the
injector of each angle, and reads Q2's quiescent VC (1.9462 V at tt on the
extracted netlist). It then runs three kinds of transient of the extracted
block at tt. The tone is -40 dBm of available power at 9.5 GHz from 50 ohm,
into 50 ohm. The strike comes after 10 periods, and each run goes on for the
table's last time after it (2.002 ns). The runs:

- unstruck, once;
- coupled: the injector on Q2's pins, scale = LET / 10;
- uncoupled: a PWL current source on the same pins that carries the table's
  row at the quiescent VC, bilinearly read, scaled the same way.

All of them use Gear integration: at LET 80 the uncoupled source stopped the
trapezoidal rule with a time step too small. The waveforms are linearised to
0.5 ps. designs/lna9g5/set/summary.csv holds, for each LET and angle:

- the deposited charge (the model's charge at the quiescent VC), and the
  charge that the injector and the PWL source drove, by the trapezoid rule;
- the peak output disturbance (struck less unstruck), with the PWL run's peak
  beside it;
- the duration above, and the recovery under, 10 % of the unstruck output's
  amplitude before the strike;
- the substrate pin's peak, Q2's peak VCB and VCE, and the collector's least
  voltage.

At commit 15e19b7 the coupled charge is 2 % (LET 10) to 26 % (LET 80, 30
degrees) under the PWL charge. The collector falls from 1.95 V to between
1.48 V (LET 10) and 0.51 V (LET 80, 30 degrees). The peak disturbance is 233 to
1082 mV, against 234 to 1211 mV with the PWL source. Q2's VCE peaks at 1.88 V
at LET 80, over BVCEO's 1.4 V minimum (*SG13G2 Process Specification*, Rev.
1.2, section 3.1), and its VCB at 1.02 V, under BVCBO's 3.8 V minimum. The recovery at LET 80 (1.94 ns) lies within
60 ps of the run's end, so a longer run is needed before that figure is
trusted. Nine strikes took 37 s on two cores (`taskset -c 2,3 ./lambdamatch set
designs/lna9g5 -j 2`). The LET and angle trends, the breakdown figures against
the *SG13G2 Process Specification*, the set bench and the radius comparison
belong to the study that comes next, and none of them is built.

## Tests

tests/charge.test: charge-1 holds the charge per micron to the test's own
calculation. charge-2 holds the table's integral to LET x 0.0103 pC/um x the
chord, within 1 %. charge-3 checks that the chord does not shrink from 0 to 15
to 30 degrees. charge-4 checks the law at VC = 0 V and at -0.8 V, and charge-5
the depth at 2.5 V. charge-6 has the bad input: a negative LET, 90 degrees, one
angle just under it that passes, and an unknown option. charge-7 is the
1,000-entry limit, charge-8 the read-back and the bilinear lookup at a grid
point and a midpoint, and charge-9 has a missing table, a garbled value and a
short row.

tests/injector.test: injector-1 refuses a table of more than 1,000 entries, a
bad module name and a missing table. injector-2 checks that the module holds
each time of the table once and uses no arrays. injector-3 compiles the LET 10,
0 degree module and runs it in ngspice at a fixed VC. It compares the current
with the Tcl lookup of the full table at six grid times and the midpoints after
them, at VC on the grid (2.5 V, 6 V) and between rows (2.75 V, -0.7 V), with
scale 1 and 8, all within 0.1 %.

tests/set.test: set-1 to set-3 read the committed summary. The PWL charge
must be LET x 0.0103 pC/um x the chord within 1 %, and the coupled charge under
the PWL charge with the collector falling by 0.2 V or more, at every LET and
angle. set-4 and set-5 hold the refusals: a negative LET, 90 degrees, an
unknown option, no folder, and a netlist without Q2. set-6 (full suite) runs
LET 10 at 0 degrees on a copy of the design and repeats the committed row
within 0.1 %.

tests/strike.test: strike-pins-1 and -2 find Q2's pins in the schematic and
the extracted netlist, and strike-pins-3 has a netlist without Q2's output
capacitor and one without the cell. strike-cross-1 has a crossing between
samples and the same one moved by a quarter of a sample. strike-recovery-1 and
strike-duration-1 use a wave that crosses back over the threshold, in both
signs. strike-recovery-2 has a wave that never leaves the threshold and one
that is still over it at the end, and strike-cross-2 has times that do not rise
and a short waveform.

## What the model leaves out

- Diffusion from below the funnel, which adds a slow tail of nanoseconds. The
  fall time is the funnel's drift time alone.
- The ion's characteristic radius and Auger recombination in the dense track,
  which the paper shows (section 4) as a slightly higher first peak and a lower
  tail for 0.05 um than for 0.1 um. The model has no radius in it, so it can
  show no difference between radii.
- Charge collected by Q2's other junctions (base-collector, emitter-base) and
  by the neighbouring devices, as well as the track's position within the box:
  all of the track's charge within d_c is taken as collected at the collector.
- The spread of the substrate's resistivity (37.5 to 62.5 ohm cm in the
  process specification), which moves the depth by about 12 % either way.
- Any change of doping with depth (the buried layer, the substrate's epitaxy),
  and any temperature dependence of the mobilities, the built-in potential or
  the saturation velocity, so the model does not change with the corners.
- Any feedback within the time shape: the shape is fixed for each VC row. The
  coupling to the circuit comes only through the table's VC axis, read by the
  injector (not built yet).
