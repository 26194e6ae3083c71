# lambdamatch

lambdamatch turns an X-band front-end specification into a sized, drawn and
signed-off SiGe cascode LNA on IHP SG13G2, and tells how that LNA answers a
heavy-ion strike. It is a Tcl tool that runs under `tclsh`. The first block is
lna9g5, a 9.5 GHz CE-CB cascode with emitter degeneration, after the topology in
section 2.C of *Modeling Single-Event Transients in SiGe HBT Low-Noise Amplifiers
Incorporating a Look-Up Table Approach*.

## Quick start

`make setup` installs the Debian packages that the flow uses (tcl, tcllib, make,
rsync and python3, as root where any is missing) and the Python venv that
extraction needs. You then build the flagship design from its committed
sources, and run the tests and the sign-off:

    make setup all
    make test

`make test` builds the block from its committed sources, runs the tcltest
suites and the listed misses (tests that fail and are kept, which never fail the
run), runs `make sweep` and `signoff run signoff/lna9g5.toml` and prints `signoff/pending`, and
runs `make wires`, the own check of the RF wires' and the ground returns' inductance, `make em`, the own
check of the current density of every DC path, and `make cace`, CACE on the datasheet at the typical condition set.
`.ci/run` installs make, runs `make setup` and calls `make test`. On a clean clone with an empty HOME, pinned to two cores with `taskset -c 0,1`, it took 4352 s at commit 0a89607 (SIGNOFF PASS with set_recovery measured at every corner, 451 tests passed, 6 listed misses, which still fail; the commits after it change the README and move one expression of lib/layout.tcl into a procedure, which leaves designs/lna9g5/layout/lna9g5.py as it was). That is over the 60 minutes that CI allows for every block together, and over the 900 s a block that it allows on two cores. Signoff's spec step takes 2585 s of it, of which the p1db bench's nine runs take 3127 s of one core, and this is not mended. The layout change of 48251d6 does not account for the rise from 2987 s at bcc1499: on this machine the p1db bench's tt run took 357 s on one core on the extraction of 0a89607 and 351 s on that of a804343, where *Design review of lna9g5*, section Drive and start-up, reads 110 to 180 s a run with eight runs on eight cores.

## The flow

| step | command | writes |
|---|---|---|
| size | `lambdamatch size -f0 9.5G -rs 50 -vcc 2.5 -icc 8m -parasitics designs/lna9g5/parasitics.tcl` | a printed table of the elements and `build/sizing.tcl` (or `-o FILE`) |
| emit | `lambdamatch emit -dir designs/lna9g5 -from build/sizing.tcl` | the xschem schematic and symbol named after the folder, the benches and an xschem testbench for each, the CACE datasheet and its templates, a copy of the sizing |
| layout | `lambdamatch layout designs/lna9g5 ?-run?` | `designs/lna9g5/layout/lna9g5.py`, and with `-run` `build/gds/lna9g5.gds` (`DIR/build/CELL.gds` for a folder other than `designs/CELL`) |
| extract | `make extract` | `build/extracted/lna9g5.spice`, KLayout-PEX's netlist with the inductors |
| parasitics | `make parasitics` | `designs/lna9g5/parasitics.tcl`, the wiring capacitance of the tuned nets from the current extraction |
| set | `lambdamatch set designs/lna9g5 -let {10 50 80} -angle {0 15 30}` | the charge tables in set/lut, the injector of each angle compiled by OpenVAF into build/set, and set/summary.csv of the coupled, PWL and unstruck strikes on the extracted block (doc/set-model.md) |
| loop | `lambdamatch loop -netlist FILE -header FILE` | the bias loop's phase margin and unity-gain frequency in a netlist; signoff runs it as the loop bench |
| wires | `make wires` | the sp and noise figures with the RF wires' inductance and a ground bar for each return, against the limits |
| em | `make em` | the current of every DC path of the layout against the kit's current-density limits, in build/em/report.md |
| sweep | `make sweep`, or `lambdamatch sweep npn13G2 -nx 1:8 -vce 1.0 -corners {typ fast slow} -out DIR` | for each corner, `DIR/npn13G2_CORNER.csv` (fT, gm, Cpi, Cmu, NFmin, Rn, Yopt and beta against Jc, for each Nx and frequency) and a plot of fT and NFmin, `.svg`; sweep/ holds the committed copy |

Run the tool from the project's root as `./lambdamatch COMMAND` (or
`tclsh lambdamatch COMMAND`), or through a link to it on PATH. Every command
takes `-help`. Values take SPICE suffixes in either case (f p n u m k meg g t),
as SPICE reads them. A capital `M` alone is refused, because SPICE reads it as
milli: write `m` or `meg`. `size` draws for 25 to 100 ohm of `-rs`, 2 to 3.3 V of
`-vcc` and 3 to 20 mA of `-icc`, and refuses other values before any run. Its
ngspice runs go to `build/run/size-PID`, which is removed when the sizing
succeeds and kept, and named, when it fails.

A design folder holds one cell, named after the folder. `size` reads the HBT
tables of `sweep` (sweep/ by default, or `-sweep DIR`), which must hold f0, so a
frequency other than 5.8 or 9.5 GHz needs its own tables first. To size and draw
a 7 GHz variant beside the flagship:

    ./lambdamatch sweep npn13G2 -nx 1:2 -f 7G -out build/sweep7
    ./lambdamatch size -f0 7G -rs 50 -vcc 2.5 -icc 8m -sweep build/sweep7 -o build/s7.tcl
    ./lambdamatch emit -dir designs/lna7g0 -from build/s7.tcl
    ./lambdamatch layout designs/lna7g0 -run

This writes designs/lna7g0/xschem/lna7g0.sch and .sym, the benches with the
cell lna7g0, designs/lna7g0/layout/lna7g0.py and build/gds/lna7g0.gds. A folder
name that is no valid cell name is refused. A folder other than `designs/CELL`
draws its GDS into its own `build/` folder, so that a re-sized copy named lna9g5
never lands on the flagship's GDS. `size -band LOW:HIGH` sets the
band over which the sp bench judges S11 (by default f0 x 0.947 to f0 x 1.053,
which is 9 to 10 GHz at 9.5 GHz). `size -help` gives the range of f0 that the
clean spiral list reaches, estimated from the first values of L1 and LE, and an
f0 outside it is refused before any simulation. Near its ends a later step can
still refuse a coil or a capacitor that cannot be drawn.

A re-sized layout is not checked. `layout -run` draws the GDS, and DRC, LVS and
extraction are `make extract` and `signoff run` for the flagship alone; a new
cell needs its own signoff configuration, written like signoff/lna9g5.toml. The
layout template carries the flagship's coordinates, and the kit's DRC deck
refuses three re-sized blocks:

| f0 | marker | where |
|---|---|---|
| 7 GHz (the example above) | TM2.bR, two TopMetal2 wires 4.78 um apart | about (253.2, 164.0) um |
| 5.8 GHz | MIM.e and TM1.b, RFEED's TopMetal1 strap against a CDEC plate | about (580.0, 188.0) um |
| 22 GHz | TM2.bR, two TopMetal2 wires 4.23 um apart | about (198.3, 147.0) um |

To see them, size, emit and draw the block as above into a scratch folder and run
the kit's deck on its GDS, for example at 5.8 GHz:

    ./lambdamatch size -f0 5.8G -o build/s5g8.tcl
    ./lambdamatch emit -dir build/lna5g8 -from build/s5g8.tcl
    ./lambdamatch layout build/lna5g8 -run
    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
        --path=build/lna5g8/build/lna5g8.gds --topcell=lna5g8 --run_dir=build/drc5g8 --no_density

The deck flagged nothing at 9.5, 12 and 16 GHz. The table and that line come from these commands at commit 41dfb20, with 12 and 16 GHz drawn the same way. run_drc.py and signoff's drc check both run the deck's recommended rules, such as TM2.bR. The installed deck's TM2.bR checks TopMetal2 against its own part wider than 5 um, and it does not flag two lines that are both wider than 5 um side by side, so that case of TM2.bR is not checked at 12 and 16 GHz; tests/layout.test layout-rail-1 holds the flagship's VSS rail 5 um below its 8 um c2 wire.

To open a schematic in xschem, start it from the design's xschem folder with the
kit's xschemrc and `PDK=ihp-sg13g2` in the environment. With another PDK value
the kit's xschemrc stops at a dialog, and a headless run hangs there.

`emit` also writes an xschem testbench for every bench,
designs/lna9g5/xschem/tb_BENCH.sch, drawn from the plain deck: the block's
symbol as xdut, each source, resistor or coil as a devices/ symbol with net
labels, and the deck's control section in a code block. tests/xschem.test
(xschem-6.3) netlists each with xschem and holds its figures to those of the
plain deck at tt, within 0.01 dB or 0.1 %. signoff runs the plain decks.

It writes a CACE datasheet as well, designs/lna9g5/cace/lna9g5.yaml: one
parameter for each of the sp, noise, supply, stress and p1db benches, with the
specification's limits for the rows that have no mismatch samples (the stretch
rows are shown and do not fail), and a template for each under cace/templates,
which is the bench's testbench with the corner, the spiral model and the block's
netlist as CACE conditions and includes. `make setup` installs cace 2.13.0 from
PyPI into build/venv/cace on the Debian Python (python3-tk gives it tkinter), and
`make cace`, which `make test` runs, runs CACE on the committed datasheet at the
typical condition set, on the schematic netlist that CACE makes from the
committed schematic, and fails when a row fails. It took 81 s with two jobs at
commit f8b4825, and every row passed: S21 19.14 dB, S11 -16.3 dB, S22 -10.0 dB,
S12 -63.3 dB, mu 1.106, NF 1.119 dB, 5.794 mA, 1.344 V at 2.75 V and an input
P1dB of -18.2 dBm. CACE runs neither the corners nor the mismatch samples here;
signoff does, on the extracted netlist.

The bare schematic does not meet every row at every corner. `size` centres LG,
C2, L1 and C1 with the extracted wiring capacitance of the tuned nets, which the
schematic lacks, so the schematic's resonances sit high. `signoff sim
signoff/lna9g5.toml sp --schematic` at commit b874731 misses S11 (-9.94 dB) and
S22 (-8.87 dB) at the fast cold corners, and with mismatch -9.34 dB and -8.30 dB,
where the extracted block meets them (design.test design-schematic-1, a listed
miss). The schematic with the sizing's wiring capacitance passes S22 through the
supply wire at tt (design-supply-3); it was not run at the other corners.

`make design` runs size, emit and layout into `build/lna9g5` and copies the
result over `designs/lna9g5`. The committed views must equal fresh ones, and
signoff's rebuilt check holds them to that.

`make size` always reads the committed `designs/lna9g5/parasitics.tcl`, never the
current extraction, so make has no cycle from the extraction back to the sizing.
After a layout change, run `make all parasitics design all` and repeat until
tests/parasitics.test's staleness case (parasitics-15, in `make test`) passes: it
fails when a committed capacitance is more than 10 % (or 2 fF) off the current
extraction.

## The block

lna9g5 is a CE-CB cascode (Q1, Q2) with an emitter spiral LE, a gate spiral LG and a DC block C2 at the input, and an L1, R2 and C1 tank at the output. Q1 is drawn as five equal Nx = 2 instances (Q1A to Q1E), because the kit varies each npn13G2 instance's area by 10 % whatever its Nx, and five instances average that out. A replica Q3, with its own cascode Q6 so that it sees the collector voltage of Q1, sets the bias through a PMOS mirror and the follower MF. RB1 and RB3 feed the two bases at the ratio of their areas and are large (180 Rs and ten times that), so that the base current degenerates the bias against mismatch, and CB3 across RB3 keeps Q3's base pole out of the bias loop. R2 (6 Rs) across the tank sets its loaded Q. Q2's collector is fed from VCC through RFEED (2.2 Rs) onto the net vf, which CDEC (28 pF), CDAMP and RDAMP decouple right at L1's supply pin, because the output tank returns through it. RFEED drops about 0.6 V, which lowers Q2's VCE so that the output swing under drive stays within the VCE limit, and with the capacitance on vf it slows Q2's collector when VCC steps on. RBLEED (120 Rs) from the cascode node x1 to VSS holds that node down while Q1's base is still charging C2 through RB1 at start-up.

![lna9g5 schematic, drawn by lambdamatch emit](doc/lna9g5_schematic.png)

The picture is xschem's rendering of designs/lna9g5/xschem/lna9g5.sch, made by
`make schematic-png` under Xvfb (it needs `xvfb-run`). The RF path runs from RFIN
at the left to RFOUT at the right, and the bias network is drawn below it.

| port | direction | use |
|---|---|---|
| RFIN | in | RF input, 50 ohm, DC blocked; a signal pad between two VSS ground pads, left of LE's pins |
| RFOUT | out | RF output, 50 ohm, DC blocked; a signal pad just past C1, between two VSS ground pads |
| VCC | supply | 2.5 V |
| VSS | supply | ground and substrate; the four ground pads beside RFIN and RFOUT |

The ports' reference planes are at the core, where the returns land: each RF
port is a row of three TopMetal2 pads (ground, signal, ground), and the chip's
line to the port ends on that row. LE's return lands on one of RFIN's ground
pads, and CBYP, CDEC, RDAMP and ROUT land on a TopMetal2 ground plane under the
bias row that runs to RFOUT's. doc/design_review.rst (Ground return) tells why
the pads are not at the block's edge.

Every row of the specification is met on the extracted netlist at all nine corners, and every mismatch row on 30 samples at each of the nine corners, by `signoff run signoff/lna9g5.toml` at commit b874731:

| row | worst value | where | limit |
|---|---|---|---|
| S21 at 9.5 GHz | 16.46 dB | hbt_wcs_res_bcs_cap_wcs | at least 15 dB |
| NF at 9.5 GHz | 1.94 dB | hbt_wcs_res_bcs_cap_wcs | at most 3.5 dB |
| S11 from 9 to 10 GHz | -11.70 dB | hbt_wcs_res_wcs_cap_wcs | at most -10 dB |
| S22 at 9.5 GHz | -17.23 dB | hbt_wcs_res_wcs_cap_wcs | at most -10 dB |
| supply current | 6.39 mA | hbt_bcs_res_bcs_cap_wcs | at most 8 mA |
| largest VCE at VCC = 2.75 V | 1.352 V | hbt_bcs_res_wcs_cap_wcs | at most 1.5 V |
| least mu from 0.5 to 30 GHz | 1.095 | hbt_wcs_res_wcs_cap_bcs | at least 1 |
| S21, mismatch | 16.31 dB | hbt_wcs_res_bcs_cap_wcs | at least 15 dB |
| S11, mismatch | -10.78 dB | hbt_wcs_res_wcs_cap_wcs | at most -10 dB |
| S22, mismatch | -16.21 dB | hbt_wcs_res_wcs_cap_wcs | at most -10 dB |
| NF, mismatch | 1.98 dB | hbt_wcs_res_bcs_cap_wcs | at most 3.5 dB |
| supply current, mismatch | 7.27 mA | hbt_bcs_res_bcs_cap_wcs | at most 8 mA |
| VCE, mismatch | 1.361 V | hbt_bcs_res_wcs_cap_wcs | at most 1.5 V |
| S12 (stretch) | -45.23 dB | hbt_bcs_res_wcs_cap_bcs | at most -30 dB |
| input P1dB (stretch) | -19.83 dBm | hbt_bcs_res_wcs_cap_bcs | at least -20 dBm |
| peak VCE at -20 dBm, VCC = 2.75 V (stretch) | 1.430 V | hbt_bcs_res_wcs_cap_bcs | at most 1.5 V |
| peak VCE at start-up, VCC = 2.75 V (stretch) | 1.481 V | hbt_wcs_res_bcs_cap_bcs | at most 1.5 V |

The project adds its own rows: the RF rows again with VCC fed through 0.5 nH of bond wire, the bias loop's settling after the supply steps on, and bias_phase_margin, the bias loop's phase margin on the netlist that signoff hands over (68.12 degrees at worst against at least 60). All of them pass in the same run, and so do the four planted faults. The SET recovery row had no bench in that run; the set bench came after it (below). No other stretch row is unmet. The thinnest margin of the binding rows is that of S11 under mismatch at the slow hot corner hbt_wcs_res_wcs_cap_wcs, 0.78 dB; it was 1.16 dB at 41dfb20, before the input was sized between the corners (doc/design_review.rst, Sizing between the corners). The p1db bench settles each drive level for four Rbias x C2 and bisects near the knee, and one run takes 7 or 8 levels. The drive bench applies its -20 dBm level alone, settled in the same way, for the row vce_drive at 2.75 V, so the p1db bench runs at 2.5 V only. doc/design_review.rst tells how the bias and the input match were mended for mismatch at the corners, how the collector feed and the bleeder were added for drive and start-up, how the block was re-centred on its extraction, how RFEED was raised for the VCE peaks under mismatch, and how the ground pins and plane were drawn, with the sensitivity, crossing, VCE and ground runs.

Every DC path of the layout is drawn for the largest current that it carries, and `make em`, the project's own check, holds each strap and via stack to the limits of the *SG13G2 Process Specification* (section 2.15), derated to 125 C, at every corner, both crossings, both supplies and 30 mismatch samples at every corner. At commit b874731 all 354 paths pass, and the least margin is 14.8 % on Q1D's collector plate (at hbt_bcs_res_bcs_cap_wcs, 2.75 V, seed 15). doc/current-density.md gives the limits, the derating and how the paths are drawn.

The signed netlist holds no wiring inductance, because signoff refuses an inductor element in an extracted netlist, and signoff judges the block with an ideal ground: every bench ties the cell's VSS to the ports' ground, since a signoff bench reaches the cell through its four ports alone. `make wires` judges the drawn wiring and the drawn ground instead. It estimates each RF wire of the layout template as a straight bar, and gives each return (LE's to RFIN's ground pads; CBYP's, CDEC's, RDAMP's and ROUT's to RFOUT's) its own bar on TopMetal2 from its landing to the nearest ground pad of its port. It puts them in series in a copy of the extracted netlist, in which each port's source or load is referenced to its ground pads, and runs the sp and noise benches at all nine corners against the specification's limits; it fails `make test` when a row misses. The emitter bar and base bus of Q1's five instances are listed at their energy-weighted lengths, since each instance draws a fifth of the current. At commit b874731 every row passes with the wires and the ground bars, the thinnest being mu at 1.095, S11 at -11.47 dB and S21 at 16.25 dB (at 41dfb20: 1.074, -11.50 dB and 16.10 dB). CBYP's bar (67 pH) is the one that matters most: about 50 pH more on it takes mu to 1. The check leaves out wire resistance, the coupling between wires that are not in line, the current that spreads through the plane from one return to another, and any impedance between RFIN's and RFOUT's ground pads, which the benches join.

`lambdamatch size` counts mismatch in the current limit. It runs 30 fixed-seed mismatch samples of the supply current at the worst corner and trims RREF until that corner's current plus three sigma sits at 97 % of `-icc`, and it prints both figures (6.50 mA, and 7.78 mA with three sigma, on the schematic). With `-parasitics designs/lna9g5/parasitics.tcl` it adds the extracted wiring capacitance of RFIN, g1, b1, e1, c2 and RFOUT to its decks and centres LG, L1 and C1 with it. It sets Cex from the sweep tables at their three corners (typ at 27 C, fast at -40 C, slow at 125 C), for an effective fT of 10 f0 at the midpoints of the corners' gm and Cpi + Cmu at Q1's current there. It picks LE again from the clean spirals for the least worst-corner mismatch of Re(Zin) to Rs at the specification's nine corners with the spiral model, and draws LG at or under the wanted value. It sets C2 for -3 ohm of input reactance at typical, then searches C2 (up to twice that, and at most 3 pF) for the least worst S11 over the band at the nine corners. Where that worst S11 keeps less than 1 dB under the specification's limit, it raises Cex by 25 % and sizes the input again, at most three times; at 9.5 GHz it does not need to (-11.55 dB at hbt_bcs_res_bcs_cap_bcs in the sizing's decks). It also compensates the bias loop: it breaks the loop at the follower's output with Tian's probe, by the same code as the loop bench, and doubles CCOMP from 1 pF until the phase margin is at least 60 degrees at every corner. With CB3 in place 1 pF is enough, with 86.5 degrees at worst on the schematic.

The layout is 264,427 um² and, in that .ci/run at commit 0a89607, passes signoff's drc (the kit's KLayout deck with its recommended rules) and lvs with its three spirals; run_drc.py on the same layout (at 48251d6, without density) passes too.

`make datasheet` writes the datasheet's views into doc/ from the extracted netlist and the last sign-off run: the binding rows at every corner (doc/lna9g5_corners.md), S parameters and NF against frequency at tt (doc/lna9g5_sparams.svg) and the layout's picture (doc/lna9g5_layout.png). It reads a sign-off run, so it stays out of `make test`.

Three characterisation targets run outside `make test`. `make crossings` runs the supply, sp, noise and stress benches on the extracted netlist at the slow cold and fast hot crossings of the specification's ranges and prints the worst value per row. `make sensitivity` runs the supply and sp benches with mismatch on every device, on each device group alone and on each HBT alone, and prints each case's share of the spread. `make vce-peaks` runs the settle and drive benches with 30 fixed-seed mismatch samples at their worst corners at 2.75 V, and the settle bench under a -20 dBm tone, and prints the worst peak VCE of each case (1.499 V at most at b874731, at start-up under a tone at the slow corner).

## The strike study

`lambdamatch set designs/lna9g5` runs nine strikes (LET 10, 50 and 80 at 0, 15
and 30 degrees) on the extracted block at tt. Each is run once through the
table-driven injector on Q2's own collector and substrate pins, and once as an
uncoupled PWL source of the same table, beside one unstruck run. The tables
come from the charge-collection model of doc/set-model.md, a stated model and
not silicon. It took 37 s on two cores (`taskset -c 2,3 ./lambdamatch set
designs/lna9g5 -j 2` at commit 15e19b7), and it runs outside `make test`.
designs/lna9g5/set/summary.csv holds the figures of `make set-study` at commit
48251d6: at LET 10 and 0 degrees the output is disturbed by 234 mV at its peak
and recovers within 10 % of its amplitude after 281 ps. The coupled charge is 2 % to 26 % under the PWL charge,
and Q2's collector falls to 1.48 V at LET 10 and to 0.51 V at LET 80.

`make set-study` (`tclsh lib/setstudy.tcl`) runs the study twice, at the 0.5 ps
step and at 0.25 ps without the PWL source, and writes designs/lna9g5/set/report.md
with a plot of each strike (output disturbance, Q2's collector and the substrate,
coupled against PWL). At commit 48251d6 the peak disturbance and the duration rise
with LET and with angle, each step by more than halving the step moves them (55 s
with six runs at once, `taskset -c 2-7 tclsh lib/setstudy.tcl -j 6`). Q2's VCE under a strike reaches 1.78 to 1.88 V at LET 50 and
80, over BVCEO's 1.4 V minimum in the *SG13G2 Process Specification*, while its VCB
stays at 1.02 V or less, under BVCBO's 3.8 V. This is the figure for a hardened
cascode to beat. The model has no radius in it, so it shows no effect of the
characteristic radius; the report says what a model would need to show one.

The set bench (`./lambdamatch set -bench`, a command bench in
signoff/lna9g5.toml) runs the LET 10, 0 degree strike and an unstruck run at
each corner on the netlist that signoff hands over. It finds Q2's pins there
by connectivity and loads the injector that `make injector` builds. It prints
recovery_ps for the stretch row set_recovery. `signoff sim signoff/lna9g5.toml
set` at commit 3ba82e1 reads 304.0 ps at worst (hbt_wcs_res_bcs_cap_wcs) and
251.2 ps at best, against at most 500 ps, in 19 s on six cores.

## The HBT tables

`make sweep` runs `lambdamatch sweep npn13G2 -nx 1:8 -vce 1.0 -corners {typ fast slow} -f {5.8G 9.5G}` into build/sweep: 24 ngspice jobs, one for each Nx and corner, as many at once as there are cores. Each table holds, for each Nx and frequency, 21 current densities from 0.1 to 80 mA/um2 with the operating point, beta, gm, Cpi, Cmu, fT, NFmin, Rn and the optimum source admittance. NFmin and Rn are referred to a source at 290 K, because ngspice's sp analysis refers them to the circuit's temperature. A full sweep of Nx 1 to 8 at three corners took 5.3 s on two cores (`taskset -c 2,3 make sweep` at commit 51ee1e3). The peak fT is 350 GHz at typ, 492 GHz at fast and 243 GHz at slow, each at 41 mA/um2. doc/sweep.md tells how each figure is taken and gives the two proofs: fT from h21 against gm / (2 pi (Cpi + Cmu)) within 4 % at one point per corner, and NFmin from sp against a source-pull fit of nine `.noise` runs within 0.01 dB at the slow corner. `size` reads the tables for Q1's Nx, Cex and its estimates (doc/datasheet.md).

## Sign-off

The project needs the machine's `signoff` command. It judges what the project
builds and builds nothing itself. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending` with its reason. No release is cut while that
list holds a row.

The specification is `signoff/lna9g5.limits.toml`, an equal copy of the locked
file, and it is never edited. `signoff/lna9g5.toml` includes it and adds the
cell, the benches and the project's own rows.

## Documents

| document | what it holds |
|---|---|
| doc/inductor-model.md | the spiral model of inductor2 and what it leaves out |
| doc/current-density.md | the current-density limits, their derating to 125 C, how the DC paths are drawn, and `make em` |
| designs/lna9g5/set/report.md | the strike study: trends against LET and angle, Q2 against its breakdown voltages, the radius, and a plot of each strike |
| doc/set-model.md | the charge-collection model of a heavy-ion strike on Q2, its constants and their sources, its tables, and what it leaves out |
| doc/sweep.md | how `sweep` measures each figure, the noise reference of ngspice's sp analysis, and the proofs of fT and NFmin |
| doc/datasheet.md | the extracted block's binding rows at every corner, its S parameters and NF against frequency, its layout's picture and area; the sizing of lna9g5 element by element, Q1's emitter from the tables, the input between the corners, the currents at every corner, and size's estimates of Re(Zin), NF and gain beside ngspice |
| doc/design_review.rst | the review table: every finding of the design review of the plan and of the second review, its severity, the fix or the reason for none, and the test or run that covers it, with the longer write-ups below it |
| signoff/pending | every item that is not built or not met yet, with its reason |

## Tools

You need tclsh 8.6 with tcllib, ngspice 45, xschem, KLayout with the kit's
PCells, Magic and Netgen (used by signoff), the ihp-sg13g2 kit under
`$PDK_ROOT`, Python 3.11 or later on PATH (its tomllib reads the specification),
and the Python 3.12 venv with klayout-pex that `make setup` makes from pyenv's
Python 3.12. `make schematic-png` alone needs xvfb-run (Debian package xvfb).
