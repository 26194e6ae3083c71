# Design review findings

Each finding of the design review of the plan is listed here by its number, with the test or run that covers it in this project, or with what is not built yet. A test is named by its suite and name in tests/, a run by its command.

| finding | subject | covered by | state |
|---|---|---|---|
| R1 | sizing at the typical corner alone misses S11 and NF at the extremes | `lambdamatch size` lowers the input Q with Cex to an effective fT of 10 f0, and `signoff run signoff/lna9g5.toml` judges s11 and nf at all nine corners | met on the extracted netlist; sweep tables at the corners are not built yet (issue 3) |
| R2 | sizing to 8 mA at typical breaks the current row at two corners | `lambdamatch size` simulates the bias at all nine corners and prints the worst; signoff's icc and icc_mismatch rows | met on the extracted netlist |
| R3 | a replica bias through a large resistor cannot hold Ic1 | the follower MF drives both bases, RB3 is N times RB1, and Q6 gives Q3 the collector voltage of Q1; icc and icc_mismatch rows run on the emitted bias network | met on the extracted netlist |
| R4, R6 | the Le fault cannot fail S11; the Le formula | size.test size-le-1 to size-le-5 (Le from a made-up intercept and slope against a hand calculation); `size` prints Re(Zin) = wT x Le beside the simulated value; spiral.test spiral-3.1 (an Le under the smallest inductor2 is refused) | the le_40pct fault is a listed miss, see R15 |
| R5 | a source at temp=16.85 is not at 290 K | bench.test bench-nf-1 and bench-nf-2 (a 3 dB pad reads 3.075 dB at 27 C and 3.741 dB at 125 C, as the hand formula gives) | done |
| R7 | no pending row could absorb a fault that cannot yet fail | the three [[fault]] entries in signoff/lna9g5.toml, each added with its part and run by signoff's faults check | cb_bypass_open fails lvs and emitter_spacing fails drc; le_40pct is a listed miss (R15) |
| R8 | signoff compares the own extraction with Magic's | signoff's pex check on the drawn block, with `extracted` set to the own KLayout-PEX netlist | passes: the own netlist matches the schematic and holds 899 fF of wiring at commit ea6e33d, at least half of Magic's |
| R9 | square-spiral formulas miss inductor2 by 17 to 22 % | spiral.test spiral-2.1 to spiral-2.4 (octagonal model within 15 % of the PCell's estimates and 5 % of a filament sum; square coefficients would fail) | done |
| R10 | SET trend checks decided by numerical noise | nothing yet | not built (SET issues) |
| R11 | sweep tables had no frequency | nothing yet | not built (issue 3) |
| R12 | a table written into Verilog-A as arrays does not compile | nothing yet | not built (SET issues) |
| R13 | the compression bench can eat a third of CI | `size` prints Rbias x C2; the settle bench runs for a count of it | the compression bench is not built |
| R14 | the kit's LVS deck mis-measures inductor2 beside other devices | signoff's lvs on the drawn block (28 devices and 4 ports match at commit ea6e33d, the three spirals at their schematic sizes); `make extract` first extracts each inductor alone from a copy of the GDS and compares it with the schematic, as a second check; extract.test extract-2.1 to extract-4.1 | passes in signoff, so no 'tool:' row is needed. extract-2.2 draws a w = 5 um inductor2 beside an Nx = 2 npn13G2 with its pins reached from outside the IND marker and holds the deck's reading to w = 5 um within 1 %, so it shows that the mis-measure does not occur in that drawing; it passes and is no listed miss |
| R15 | the Le fault meets the inductor floor | Le is now picked from the clean spirals for Re(Zin) = Rs with the spiral model (93.85 pH drawn), and the le_40pct patch draws the clean spiral nearest 40 % of it (35.1 pH), which builds through layout and extraction; signoff's faults check | caught: the patched block fails spec:s11 (at tt the spiral model reads -8.6 dB at f0 on the schematic), so both le_40pct rows left the pending list |
| R16 | the own extraction must agree with signoff's reading of an inductor | extract.test extract-1.10 (the schematic's first pin on LB), extract-1.11 (a device named inductor2 is refused), extract-5.1 and extract-5.2 (KLayout-PEX netlist with the isolated sizes, LB first) | done |
| R17 | a row with samples skips the corners | the spec's corner rows and the six mismatch rows all run | done |
| R18 | mismatch was held at typical alone, and fails at the corners | the six mismatch rows run 30 samples at each of the nine corners in `signoff run signoff/lna9g5.toml`; `make sensitivity` shares the spread out by device; `make crossings` runs the slow cold and fast hot crossings; see the section below | met on the extracted netlist (icc_mismatch 6.98 mA, s11_mismatch -10.36 dB worst) |
| R19 | the cascode device passes 1.5 V of VCE under drive | the p1db bench prints vce_peak_v at -20 dBm, and signoff's stretch row vce_drive judges it at 2.75 V at every corner; bench.test bench-vce-1 to bench-vce-4; see the section below | met on the extracted netlist, 1.495 V at worst |
| R20 | start-up overstresses the cascode | the settle bench prints vce_peak_v while VCC steps on in 1 ns, judged by the stretch row vce_startup at every corner; see the section below | met on the extracted netlist, 1.495 V at worst. Q1 is still biased after Q2, because Rbias x C2 sets it; the cascode node is held down instead |
| R21, R24, R25 | the bias loop's phase margin was checked on the schematic alone, and the loop probe could not find the follower's fingers in the extracted netlist | the loop bench (`lambdamatch loop`, a command bench) breaks every sg13_hv_nmos finger whose gate is on c3 at its pin on vb, which the layout now labels, in the netlist that signoff hands over, and the row bias_phase_margin judges it at every corner; `size` runs the same code on its own schematic netlist; loop.test loop-13 to loop-20 (loop-18 counts the four broken fingers of the extracted MF, two by drain and two by source; loop-19 holds signoff's figure on the schematic to size's printed one) | met on the extracted netlist, 70.16 degrees at worst; see the section below |
| R22, R23 | extraction detuned the output tank by about 1 GHz, and a two-pass sizing could not pass the rebuilt check | `make parasitics` writes the wiring capacitance of the tuned nets to the committed designs/lna9g5/parasitics.tcl, `make size` sizes with it (`size -parasitics`), and tests/parasitics.test parasitics-15 fails when it is stale against the extraction; tuning.test tuning-7 reads where the extracted S22 is least at tt | re-centred: S22 is least at 9.50 GHz at tt, against 8.79 GHz before; see the section below |
| R26 | a refusal test would keep the next release's cell out of reach | ten more DRC-clean inductor2 geometries (3 and 4 turns, up to w 8 um, d 140 um, 4.58 nH) in lib/spiral.tcl, each passed by the kit's KLayout deck through tests/cases/spiral_drc.tcl; `size` refuses an f0 outside the list's reach before any run; retarget.test retarget-2 (`size -f0 5.8G` completes, L1 drawn as 3.126 nH) and cli.test cli-12 and cli-13 (an f0 just under and just over the range) | done |
| R28 | the cascode's current ran through straps and via stacks drawn for bias currents (Q2's collector through 0.23 um of Metal1 at 5.20 mA) | `make em` (lib/em.tcl) in `make test`: every strap and stack that the layout records, against the *SG13G2 Process Specification*, section 2.15, derated to 125 C; em.test (em-metal-1 to em-limit-5: each rule just under and just over its limit; em-worst-1 and em-rank-1: worst picks in both orders; em-read-1 to em-read-5: missing and garbled operating points; em-kcl-1: a path's current against a second deck); the fault q2_collector_strap, which signoff's faults check runs; see doc/current-density.md | mended: Q2's collector and emitter and the Q1 collectors are drawn for 8 mA, and every path passes, the least margin 15.1 % at 8df6474 (11.7 % at ec46b69) |
| R36 | the bias row's straps read no current by device name in the extracted netlist (MP2 is twenty fingers, drain and source swapped in turn) | `make em` takes terminal currents from the schematic netlist; em.test holds MP2's drain current there to the sum over its twenty extracted fingers, each taken at its pin on c3, within 1 %; the layout labels pg | done; MP2's straps are drawn for 0.75 mA |
| R38 | the current-density check must see the largest currents | `make em` runs the nine corners and the eight crossings at 2.5 V and 2.75 V, and 30 fixed-seed mismatch samples at every corner at 2.75 V, and judges each path on its largest current | done; Q2 carries 7.02 mA at most at 8df6474, at hbt_bcs_res_bcs_cap_wcs, 2.75 V, seed 2 |
| R29 | the block's margins rest on an ideal ground | tests/cases/ground_probe.tcl puts inductance into single ground returns of the extracted block and runs the sp and noise benches at every corner; see the section below | not mended: the block has no ground pins beside RFIN and RFOUT, and `make wires` still ties every return to an ideal ground |
| R30 | the VCE peaks held only without mismatch | `make vce-peaks` (lib/vcepeaks.tcl, tests/vcepeaks.test): the settle and drive benches with 30 fixed-seed samples at their worst corners at 2.75 V, and the settle bench under a -20 dBm tone; see the section below | mended: RFEED from 2 Rs to 2.2 Rs; every peak is now at most 1.497 V |
| R34 | one inductance under the cell's VSS misjudges the ground | tests/cases/ground_probe.tcl gives each return (LE, CBYP, CDEC, ROUT) its own inductance to the ports' ground | the probe only; `make wires` has no ground bars yet (R29) |
| R35 | the stretch rows with samples and the next release overrun CI | the drive bench applies the -20 dBm level alone for vce_drive, so the p1db bench runs at 2.5 V alone; the VCE peaks with samples and under a tone run outside CI (`make vce-peaks`) | done; `.ci/run` on two cores took 2161 s at 29d7d53, when the p1db bench ran at both supplies |
| R37 | an unmet stretch row cannot stand in signoff/pending | unmet stretch rows are named in the README from signoff's notes | no stretch row is unmet; set_recovery has no bench yet and is not measured |

## Mismatch at the corners (R18)

The kit varies the area of every npn13G2 instance by 10 % (one sigma), whatever its Nx. In the drawn block of commit aa54612, Q1 was one Nx = 10 device and its replica Q3 one Nx = 1 device, so the ratio of their currents carried about 14 % of spread. With 30 samples at each of the nine corners, `signoff run signoff/lna9g5.toml --only spec` read the supply current at 8.61 mA (hbt_bcs_res_bcs_cap_wcs, sample 25) and S11 at -9.91 dB (hbt_bcs_res_wcs_cap_bcs, sample 12).

`make sensitivity` runs the supply and sp benches on the extracted netlist with 60 fixed seeds, first with every device's mismatch on, then with one device group or one HBT at a time, and gives each case's variance as a share of the whole. On the old block it read:

| case | supply current sigma at hbt_bcs_res_bcs_cap_wcs | share | S11 sigma at hbt_bcs_res_wcs_cap_bcs | share |
|---|---|---|---|---|
| every device | 0.759 mA | 1 | 1.00 dB | 1 |
| Q1 alone | 0.440 mA | 0.34 | 0.96 dB | 0.92 |
| Q3 alone | 0.480 mA | 0.40 | 0.10 dB | 0.01 |
| rppd, MIM and MOS groups | 0.032 mA at most | 0.002 at most | 0.017 dB at most | 0.000 |

So the current spread came from Q1 and Q3 in about equal parts, and the S11 spread from Q1's own capacitance alone. With 60 samples a share is known to about 25 %.

The block was mended in these steps, each tried on the schematic netlist with 100 to 300 fixed-seed samples before it was drawn.

| step | change | effect on the schematic |
|---|---|---|
| 1 | Q1 drawn as five Nx = 2 instances (Q1A to Q1E) | S11 sigma at the fast cold corner 0.84 to 0.38 dB, supply current sigma 0.60 to 0.48 mA |
| 2 | RB1 and RB3 raised together at their ratio, from 60 Rs to 180 Rs (9 and 90 kohm), with CB3 (0.5 pF) across RB3 | current sigma 0.48 to 0.39 mA; CB3 keeps the bias loop at 86 degrees of phase margin with CCOMP at 1 pF, where RB3 alone left 56 degrees with 16 pF |
| 3 | MP1 of four fingers, so that its VSG sits near threshold, and the Q2 divider at 10 to 15 times Q2's hot base current | the worst-corner current falls from 6.78 to 6.54 mA while the slow hot corner's current rises by 9 %, which is 0.15 dB of S21 there |
| 4 | `size` trims RREF until the worst corner plus three sigma of 30 fixed-seed samples sits at 97 % of `-icc` | worst corner 6.52 mA, 7.77 mA with three sigma |
| 5 | Le picked again from the clean spirals for Re(Zin) = Rs with the spiral model, and C2 trimmed to -6 ohm of input reactance at typical | S11 at the slow hot corner, the thinnest after extraction, from -9.92 to -10.79 dB on the extracted netlist |

Two other steps were tried and not kept. A Q1 of five Nx = 4 instances with a replica of two (the same ratio) halved the current spread, but the lower current density cost 0.7 dB of S21 at the slow hot corner. A lower effective fT (8 or 9 times f0) gained only 0.3 to 0.5 dB of S11 at the slow hot corner for 0.9 to 1.8 dB of gain.

On the extracted netlist of the mended block, `make sensitivity` (60 samples) reads a supply current sigma of 0.396 mA, of which Q3 alone gives 0.351 mA (share 0.79) and each Q1 instance 0.066 mA; S11's sigma is 0.40 dB, each Q1 instance giving 0.20 dB. The rppd, MIM and MOS groups give under 0.03 mA and 0.02 dB. Q3 is now the largest source of current spread, and splitting it would double the replica's current.

`signoff run signoff/lna9g5.toml` on the mended block passes every spec row at all nine corners and on the 270 mismatch samples:

| row | worst | where |
|---|---|---|
| icc_mismatch | 6.98 mA (at most 8) | hbt_bcs_res_bcs_cap_wcs |
| s11_mismatch | -10.36 dB (at most -10) | hbt_wcs_res_wcs_cap_wcs |
| s21_mismatch | 15.70 dB (at least 15) | hbt_wcs_res_bcs_cap_wcs |
| s11 | -10.79 dB | hbt_wcs_res_wcs_cap_wcs |

## Drive and start-up (R19, R20)

The p1db bench drives RFIN from a 50 ohm source at 9.5 GHz. Each drive level restarts from the operating point and settles for four Rbias x C2 before 16 periods are read by Fourier at 32 points a period. The bench takes the small-signal gain at -40 dBm and the peak VCE of every HBT at -20 dBm, then steps up by 5 dB to the first level 1 dB under gain, bisects four times, and interpolates in dB. A run takes 7 or 8 levels, about 110 to 180 s on the extracted netlist with eight runs sharing eight cores. The same bench gives the stretch row ip1db at 2.5 V and vce_drive at 2.75 V.

Before the mend, Q2 sat at 1.36 V of DC VCE at 2.75 V and its collector swung by about 0.5 V at -20 dBm. When VCC stepped on, Q2's collector followed VCC through L1 within 1 ns while its emitter was still near ground, and later Q1 stood off with the cascode node floating up to Q2's base less a small VBE. The mend has two parts:

| change | what it does |
|---|---|
| RFEED (2 Rs, 20 um wide) from VCC to vf, with L1, R2, CDEC and CDAMP on vf and CDEC raised from 4 pF to 28 pF (four instances, because the kit allows at most 5625 um2 a MIM device) | drops about 0.55 V, so Q2's DC VCE at 2.75 V falls from 1.36 V to 0.81 V (0.77 V at 2.5 V, schematic at tt) and its swing at -20 dBm stays under 1.5 V. RFEED and the 32 pF of CDEC and CDAMP on vf slow Q2's collector to a time constant of about 3.2 ns when VCC steps on |
| RBLEED (120 Rs) from the cascode node x1 to VSS | carries about 0.2 mA through Q2, so the cascode node sits at Q2's base less the VBE of that current while Q1's base is still charging C2 |

The issue asked for Q1 to be biased no later than Q2. That order was not reached. Q1's base charges C2 through RB1 with Rbias x C2 (20.5 ns now), so it is biased 30 to 45 ns after the step, and Q2's base must follow VCC within a few nanoseconds, or Q2's VCE is the whole supply. A slower Q2 base was tried on the schematic (CBYP at 40 pF, with RFEED and RBLEED): Q2's VCE peaked at 2.70 V and Q6's at 2.74 V at tt. A capacitive divider that lifts Q2's base with VCC (CBYP split between VCC and VSS) held Q2 at the step but raised the replica Q3 to 1.52 V at the fast cold corner. It was not kept, because RFEED's time constant does the same for Q2. A bleeder on the replica's cascode node was tried too and not kept, because the bias loop senses Q6's collector current, which then holds the bleed too, so Q1's current fell and S21 lost 0.13 dB at the slow hot corner on the schematic.

The schematic trials above were run at single corners with exploration decks built around this commit's sizing by `netlist::spice`, and those decks are not committed. The figures below are from the extracted netlists. The before column was run with `signoff sim signoff/lna9g5.toml p1db` and `signoff sim signoff/lna9g5.toml settle` on a work tree of commit a9aa2b5 that held this commit's lib/emit.tcl and p1db bench entry. The after column is `signoff run signoff/lna9g5.toml` on the work tree of the commit that adds this section.

| row | before, worst | after, worst | limit |
|---|---|---|---|
| vce_drive (stretch) | 2.047 V at hbt_bcs_res_wcs_cap_bcs | 1.495 V at hbt_bcs_res_wcs_cap_bcs | at most 1.5 V |
| vce_startup (stretch) | 2.658 V at hbt_wcs_res_wcs_cap_wcs | 1.495 V at hbt_wcs_res_bcs_cap_bcs | at most 1.5 V |
| ip1db (stretch) | -17.64 dBm at hbt_wcs_res_wcs_cap_bcs | -19.76 dBm at hbt_bcs_res_wcs_cap_bcs | at least -20 dBm |
| s21 | 15.88 dB | 15.84 dB at hbt_wcs_res_bcs_cap_wcs | at least 15 dB |
| s21_mismatch | 15.70 dB | 15.70 dB | at least 15 dB |
| s11_mismatch | -10.36 dB | -10.30 dB at hbt_wcs_res_wcs_cap_wcs | at most -10 dB |
| icc_mismatch | 6.96 mA | 7.26 mA at hbt_bcs_res_bcs_cap_wcs | at most 8 mA |
| vce | 1.379 V | 1.359 V at hbt_bcs_res_wcs_cap_wcs | at most 1.5 V |

Every binding row still holds. The three stretch rows are met with little room: the fast cold corner with res wcs and cap bcs has the most gain, so it both swings furthest and compresses first, and RFEED trades ip1db there against vce_drive. On the schematic, RFEED at 80 ohm left vce_drive at 1.58 V and at 100 ohm ip1db at -19.9 dBm at that corner. The slow hot corners hold vce_startup at 1.49 V, where RBLEED's 0.2 mA leaves the cascode node floating highest. The before figures of the issue (commit aa54612, Q2 at 1.86 V at -20 dBm, typ) were not run again.

## Re-centred on the extraction, and the bias loop there (R21, R22)

### The bias loop

The loop bench is `lambdamatch loop`, run by signoff as the command bench named loop. It reads $SIGNOFF_NETLIST, adds vb and vb_probe to the cell's ports, moves the pin on vb of every sg13_hv_nmos finger whose gate is on c3 to vb_probe, and puts Tian's voltage and current probes between the two. The layout labels vb, so the extracted netlist names the follower's output. `size` measures its own schematic netlist with the same procedure (loop::bias_margin), so the two figures agree on the schematic: loop.test loop-19 runs `signoff sim signoff/lna9g5.toml loop --schematic` and reads 86.389 degrees at hbt_bcs_res_wcs_cap_bcs, the figure that size printed. loop.test loop-1 holds the probe, within 0.5 degree, to a two-pole loop whose margin the test solves from its closed form.

R21's figures (68.3 degrees on the schematic, 54.5 extracted) were read before CB3 (0.5 pF across RB3) was added for mismatch, in the commit that drew Q1 as five instances (d4d0471). CB3 is the mend at the cause that the issue names: it carries Q3's base past RB3's pole, and CCOMP stays at 1 pF. No other loop change was made here, so RB1 and RB3 were not lowered and their noise cost was not measured. On the extracted netlist of commit 7d1d7ec with only the vb label added, the bench read 69.68 degrees at hbt_bcs_res_wcs_cap_bcs. After the re-centring below, `signoff run signoff/lna9g5.toml` reads 70.16 degrees there, 75.60 at best, with the unity-gain frequency between 0.45 and 0.91 GHz. The 16 degrees that the extraction takes off the schematic's 86.4 were not traced to a net.

### The tuned nets

`tclsh lib/parasitics.tcl write` (`make parasitics`) sums, from the extracted top cell, every capacitor between a tuned net (RFIN, g1, b1, e1, c2, RFOUT) and any other net, and keeps a capacitor between two tuned nets as a pair. The layout now labels g1, which the extraction called LB before. `size -parasitics FILE` adds these as capacitors to VSS, or between the pair, in every deck of the sizing except the loop's, and centres LG, L1 and C1 with them. The largest figures are on RFOUT (66 fF, of which about 44 fF couple to vf where the RFOUT wire runs over CDEC) and c2 (46 fF). Three more changes came with it:

| change | why |
|---|---|
| LG found by Newton steps on Im(Zin), not by one straight-line step | the wiring at g1 shunts the coil, so one step left Im(Zin) at -22 ohm, not at the aim |
| LG drawn at or under the wanted value (`spiral::pick_under`), C2 taking up the rest | the nearest pick flipped between the 2-turn and the 3-turn families with a few fF at g1, and the sizing and its extraction never agreed |
| the input aim from -6 to -3 ohm at typical, and R2 from 5 Rs to 6 Rs | the wiring is now counted, so the aim holds the corners alone; R2 raises the tank's resistance that the slow hot corner's S21 depends on |

The trials were run with an exploration script that sized, drew and extracted a variant in its own folder and ran `signoff sim` on it (not committed). Each row is the worst over the nine corners of the extracted netlist, with the 270 mismatch samples in brackets:

| variant | S21 (dB) | S11 (dB) | S22 (dB) | NF (dB) | ip1db (dBm) | vce_drive (V) |
|---|---|---|---|---|---|---|
| before (7d1d7ec, labels added) | 15.84 (15.70) | -10.81 (-10.30) | -12.25 (-11.35) | 1.89 (1.93) | -19.76 | 1.495 |
| re-centred, -6 ohm, R2 5 Rs | 15.63 (15.45) | -11.35 (-10.80) | -17.38 (-16.51) | 1.88 (1.91) | -18.21 | 1.408 |
| -3 ohm, R2 5 Rs | 15.59 (15.41) | -12.10 (-11.48) | -17.50 (-16.62) | 1.89 (1.91) | -18.22 | 1.408 |
| 0 ohm, R2 5 Rs (LG drawn as the 3-turn 1.603 nH) | 15.89 (15.72) | -11.18 (-10.46) | -18.10 (-17.21) | 1.97 (2.01) | not run | not run |
| -3 ohm, R2 6 Rs (kept) | 16.25 (16.13) | -12.14 (-11.34) | -18.29 (-17.49) | 1.87 (1.91) | -18.90 | 1.480 |

The before row's S21, S11 and S22 were run again with `signoff sim` on the extraction of commit 7d1d7ec with the vb and g1 labels added; its mismatch, NF and stretch figures are those of `signoff run signoff/lna9g5.toml` on the work tree of 64cd381, whose design 7d1d7ec holds unchanged. The 0 ohm trial was not iterated with its own extraction, because its LG changed family. The kept row is `signoff run signoff/lna9g5.toml` on the work tree of the commit that adds this section, which passed every row (SIGNOFF PASS, 22 of 22 spec items). There the worst corner of S21 and NF is hbt_wcs_res_bcs_cap_wcs, of S11 and S22 hbt_wcs_res_wcs_cap_wcs, and S22 at tt is least at 9.504 GHz (tuning.test tuning-7), against 8.79 GHz before. vce_startup stays at 1.495 V at hbt_wcs_res_bcs_cap_bcs.

The committed parasitics file came from the second extraction of the kept variant; the third extraction is within 10 % (or 2 fF) of it on every net and pair. L1 is now a 2-turn spiral (w 8 um, d 143 um, 1.302 nH) and LE w 8 um, d 50 um. Its LB pin lands 18 um left of CDEC and reaches it along the vf bridge, about 15 pH of wire, so layout.test layout-cdec-1 and wires.test wires-estimate-3 are listed misses; `make wires` passes every row with that wire counted (S22 -11.94 dB worst). The block grew from 284,190 to 303,820 um2.

## Crossings

`make crossings` runs the supply, sp, noise and stress benches on the extracted netlist at the eight crossings that the specification's ranges allow: slow and cold (hbt wcs, MOS ss, -40 C) and fast and hot (hbt bcs, MOS ff, 125 C), each with res and cap at wcs and bcs, at 2.5 V and the stress bench at 2.75 V. No mismatch is applied there. Every row is met, so no crossing row was added to the configuration.

| row | worst | crossing | limit |
|---|---|---|---|
| s21 | 17.73 dB | fast_hot_res_bcs_cap_wcs | at least 15 dB |
| nf | 1.36 dB | fast_hot_res_bcs_cap_wcs | at most 3.5 dB |
| s11 | -13.69 dB | fast_hot_res_wcs_cap_bcs | at most -10 dB |
| s22 | -17.73 dB | fast_hot_res_bcs_cap_bcs | at most -10 dB |
| icc | 6.68 mA | fast_hot_res_bcs_cap_wcs | at most 8 mA |
| vce | 1.345 V | slow_cold_res_wcs_cap_wcs | at most 1.5 V |
| stability | 1.080 | slow_cold_res_wcs_cap_bcs | at least 1 |
| s12 (stretch) | -43.35 dB | slow_cold_res_wcs_cap_bcs | at most -30 dB |

This table is `make crossings` on the extracted block of commit 8df6474, after the current-density repair and RFEED at 2.2 Rs. The p1db, settle and loop benches, which carry the stretch rows of drive and start-up and the row bias_phase_margin, were not run at the crossings.

The figures of this section come from `make crossings`, `make sensitivity` and `signoff run signoff/lna9g5.toml`, run on the work tree that became the commit which adds this section (parent aa54612). The old block's sensitivity table was run with the same `make sensitivity` on the extracted netlist of commit aa54612.

## VCE peaks under mismatch and combined stress (R30)

The stretch rows vce_drive and vce_startup are judged by signoff at the nine corners without mismatch. `make vce-peaks` (lib/vcepeaks.tcl) runs them outside CI on the extracted netlist, each at the corner where it is worst, with 30 mismatch samples (seeds 1 to 30), and runs the settle bench once more with a -20 dBm tone at 9.5 GHz from the 50 ohm source while VCC steps on. Every case is at 2.75 V.

| case | bench | corner | runs | worst peak before (ec46b69) | worst peak after (8df6474) |
|---|---|---|---|---|---|
| start-up | settle | hbt_wcs_res_bcs_cap_bcs | 30 samples | 1.5042 V on Q1, 3 runs over 1.5 V | 1.4868 V on Q1 |
| drive at -20 dBm | drive | hbt_bcs_res_wcs_cap_bcs | 30 samples | 1.5194 V on Q2, 5 runs over | 1.4568 V on Q2 |
| start-up under the tone | settle with the tone | hbt_wcs_res_bcs_cap_bcs | nominal | 1.5129 V on Q1 | 1.4967 V on Q1 |
| start-up under the tone | settle with the tone | hbt_bcs_res_wcs_cap_bcs | nominal | 1.5111 V on Q2 | 1.4949 V on Q2 |

Q2's drive peak is highest in the samples that draw the least current, because RFEED then drops the least. RFEED was raised from 2 Rs to 2.2 Rs (`size`'s rfeed_per_rs). A trial on the extracted netlist of ec46b69, with RFEED's length changed in the netlist alone, read the drive peak of seed 30 falling from 1.519 V to 1.421 V at 2.4 Rs, while S21 at hbt_wcs_res_bcs_cap_wcs moved by 0.003 dB and the input P1dB at hbt_bcs_res_wcs_cap_bcs fell from -18.75 to -19.86 dBm, so 2.2 Rs was taken. A smaller RBLEED (90 Rs) took the start-up peak of seed 28 from 1.504 V to 1.494 V, but it adds 0.075 mA to the supply current at its worst corner, the binding row with the least margin under mismatch, so it was not taken. With RFEED at 2.2 Rs `size` also re-trimmed the divider (R1 and R3 from 1.33 to 1.72 kohm) and the mirror (MP2 of 21 fingers), and the start-up peaks fell below 1.5 V as well.

The before column is `make vce-peaks` on the extracted block of commit ec46b69, the after column the same command on the extracted block of 8df6474. The trials of RFEED and RBLEED are `tclsh tests/cases/vce_mend_probe.tcl 9.0 22.945 rfeed` and `tclsh tests/cases/vce_mend_probe.tcl 7.425 17.2 rbleed` on the extracted block of ec46b69 (RFEED 7.425 um and RBLEED 22.945 um long there). On the extracted block of 8df6474 `signoff run signoff/lna9g5.toml` reads ip1db at -19.23 dBm (at least -20), vce_drive at 1.424 V and vce_startup at 1.480 V, at the corners above.

## Ground return (R29, R34)

Every bench and `make wires` reference the ports to the cell's VSS, which they take as an ideal ground. The block's only VSS label sits on the rail beside RFOUT. tests/cases/ground_probe.tcl measures what a drawn ground would cost: it puts the RF wires of `make wires` into the extracted netlist and adds an inductance in series with single returns, then runs the sp and noise benches at the nine corners. On the extracted block of 8df6474, worst values over the corners:

| returns given inductance | S21 | S11 | S22 | mu | NF |
|---|---|---|---|---|---|
| none (as `make wires`) | 16.06 dB | -11.14 dB | -12.31 dB | 1.095 | 1.90 dB |
| LE 30 pH | 15.30 dB | -10.70 dB | -12.24 dB | 1.095 | 1.92 dB |
| LE 50 pH | 14.82 dB | -9.43 dB | -12.19 dB | 1.095 | 1.94 dB |
| CBYP, CDEC and ROUT 100 pH each | 16.02 dB | -11.20 dB | -10.72 dB | 1.044 | 1.90 dB |
| CBYP 200 pH | 16.22 dB | -11.52 dB | -11.89 dB | 0.793 | 1.90 dB |
| 50 pH more on the input wire | 16.02 dB | -10.36 dB | -12.32 dB | 1.095 | 1.91 dB |
| 100 pH more on the input wire | 15.97 dB | -9.64 dB | -12.33 dB | 1.095 | 1.93 dB |
| LE 15, CBYP 70, CDEC 30, ROUT 100 pH | 15.79 dB | -11.79 dB | -11.39 dB | 1.088 | 1.91 dB |

Run: `tclsh tests/cases/ground_probe.tcl LE CBYP CDEC ROUT INPUT TAG` with the inductances of each row, in pH.

So LE's return to the input's ground pins must stay under about 20 pH, CBYP's under about 100 pH, and the input wiring can grow by about 50 pH. `wires::bar_inductance` gives about 12 pH for 60 um of a 100 um wide TopMetal2 plane and about 53 pH for 175 um of a 150 um wide one. In this floorplan LG sits above the HBT row and LE below it, each with its pins against Q1, so LE's LA pin lands 142 um above the bottom edge and 175 um right of the left edge, hemmed in between LE's marker and the HBT row (a strip 6 um tall). Ground pins beside RFIN at any edge of the block are therefore more than 50 pH from LE's return, and ground pins beside RFOUT at the right edge are about 440 um (some 200 pH) from CBYP. The same holds for any placement that keeps both spirals against Q1 and the ports at the edges: LG's pins sit at the middle of a side 260 um long, LE's at the middle of a side 126 um long, so one of them, or the input wiring, is always about 130 um from the edge at which the port sits.

The ground pins, the plane and the ground bars in `make wires` are therefore not built, and issue 21's ground items stay open. A floorplan that meets them needs either the ports' reference planes at the core (ground, signal, ground pins inside the block, fed from the chip's edge by a coplanar line) or the HBT row at an edge with the input wiring drawn for in `size`; both were weighed with the figures above and neither was drawn here.
