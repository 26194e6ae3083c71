Design review of lna9g5
=======================

The table holds one row for each finding of *Design review of the plan* (R1 to R45) and one for each case of the second review of the plan (C1 to C4). A test is named by its suite and name in tests/, and a run by its command. Where a run names a commit, you can repeat it by running the command on that commit's work tree.

Severity is high where the finding breaks a binding row of the specification at some corner or drives a device past its rating, medium where a check or a step of the process has a gap, and low for a budget or document matter.

.. list-table::
   :header-rows: 1
   :widths: 5 20 7 24 28 16

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - state
   * - R1
     - sizing at the typical corner alone misses S11 and NF at the extremes
     - high
     - ``lambdamatch size`` takes Cex from the sweep tables at typ, fast and slow, for an effective fT of 10 f0 between the corners; it picks LE and searches C2 for the least worst S11 over the nine corners, and raises Cex where the worst corner keeps under 1 dB; see `Sizing between the corners (R1, issue 4)`_
     - ``signoff run signoff/lna9g5.toml`` judges s11 and nf at all nine corners; size.test size-mid-1 to -3, size-lowq-1 and -2, size-golden-1 to -3, size-s11-1 and -2, size-centre-1; ``tclsh tests/cases/size_raise_probe.tcl OUT``
     - met on the extracted netlist; a larger Cex does not narrow the spread of Re(Zin), which follows gm
   * - R2
     - sizing to 8 mA at typical breaks the current row at two corners
     - high
     - the current limit is a worst-corner limit, and ``lambdamatch size`` simulates the bias at all nine corners and prints the worst
     - signoff's icc and icc_mismatch rows
     - met on the extracted netlist
   * - R3
     - a replica bias through a large resistor cannot hold Ic1 over the corners
     - high
     - the follower MF drives both bases, RB3 is N times RB1, and Q6 gives Q3 the collector voltage of Q1
     - the icc and icc_mismatch rows, run on the emitted bias network
     - met on the extracted netlist
   * - R4
     - the Le-to-40 % fault cannot fail S11 in the planned sizing
     - medium
     - Le is sized from a simulated Re(Zin) intercept and slope, and ``size`` prints Re(Zin) = wT x Le beside the simulated value. An Le under the smallest inductor2 is refused.
     - size.test size-le-1 to size-le-5 (Le from a made-up intercept and slope against the value that the test works out); spiral.test spiral-3.1 (an Le under the smallest inductor2 is refused)
     - the le_40pct fault was a listed miss until d4d0471 and is now caught, see R15
   * - R5
     - a source resistor at temp=16.85 is not at 290 K, so the hot NF reads low
     - high
     - the source and load are noiseless (``noisy=0``), and NF is referred to 4 k 290 Rs
     - bench.test bench-nf-1 and bench-nf-2 (a 3 dB pad reads 3.075 dB at 27 C and 3.741 dB at 125 C, as the pad formula in the test gives); bench-noise-proof-1 (the block's nf_db at tt, 1.119 dB, beside .sp noise's NF at 50 ohm, 1.085 dB, which is referred to 300 K)
     - done
   * - R6
     - the Le formula overshoots Re(Zin), from the same cause as R4
     - medium
     - as R4
     - as R4
     - as R4
   * - R7
     - no pending row could absorb a fault that cannot yet fail
     - medium
     - each ``[[fault]]`` entry in signoff/lna9g5.toml is added with its part
     - the ``[[fault]]`` entries, run by signoff's faults check
     - cb_bypass_open fails lvs, emitter_spacing fails drc and le_40pct fails spec:s11 (R15); q2_collector_strap belongs to R28
   * - R8
     - signoff does compare the own extraction with Magic's, which the plan denied
     - medium
     - the duplicate own capacitance check is dropped
     - signoff's pex check on the drawn block, with ``extracted`` set to the own KLayout-PEX netlist
     - passes: the own netlist matches the schematic and holds 899 fF of wiring at commit ea6e33d, at least half of Magic's
   * - R9
     - square-spiral formulas miss inductor2 by 17 to 22 %
     - medium
     - octagonal coefficients in the spiral model
     - spiral.test spiral-2.1 to spiral-2.4 (octagonal model within 15 % of the PCell's estimates and 5 % of a filament sum; square coefficients would fail)
     - done
   * - R10
     - SET trend checks decided by numerical noise
     - medium
     - duration against a fixed threshold (10 % of the unstruck amplitude), and each trend step judged against the change that halving the time step makes (lib/setstudy.tcl)
     - setstudy.test setstudy-1 to -4; ``make set-study``, designs/lna9g5/set/report.md at 42f5efc (every trend rises past the half-step change)
     - done
   * - R11
     - sweep tables had no frequency
     - medium
     - planned: ``sweep -f`` with a frequency column
     - nothing yet
     - not built (issue 3)
   * - R12
     - a table written into Verilog-A as arrays does not compile
     - medium
     - at most 1,000 entries a table, on a log-spaced time axis (61 times by 15 VC rows, 915 entries); the Verilog-A module is not built yet
     - charge.test charge-7 (a table of 61 by 17 is refused with one line)
     - the table's limit is built; the module is not (lambdamatch:set:injector)
   * - R13
     - the compression bench can eat a third of CI
     - low
     - ``size`` prints Rbias x C2, and the settle bench runs for a count of it
     - the p1db bench settles each drive level for four Rbias x C2 and bisects near the knee, see `Drive and start-up (R19, R20)`_; CI time on two cores is recorded in *lambdamatch*, section Quick start
     - the p1db bench was added in 64cd381 and runs in CI; CI time is R35
   * - R14
     - the kit's LVS deck mis-measures inductor2 beside other devices
     - medium
     - ``make extract`` first extracts each inductor alone from a copy of the GDS and compares it with the schematic, as a second check
     - signoff's lvs on the drawn block (28 devices and 4 ports match at commit ea6e33d, the three spirals at their schematic sizes); extract.test extract-2.1 to extract-4.1
     - passes in signoff, so no 'tool:' row is needed. extract-2.2 draws a w = 5 um inductor2 beside an Nx = 2 npn13G2 with its pins reached from outside the IND marker and holds the deck's reading to w = 5 um within 1 %, so it shows that the mis-measure does not occur in that drawing. It passes and is no listed miss.
   * - R15
     - the Le fault meets the inductor floor
     - medium
     - Le is now picked from the clean spirals for Re(Zin) = Rs with the spiral model (93.85 pH drawn), and the le_40pct patch draws the clean spiral nearest 40 % of it (35.1 pH), which builds through layout and extraction
     - signoff's faults check
     - caught: the patched block fails spec:s11 (at tt the spiral model reads -8.6 dB at f0 on the schematic), so both le_40pct rows left the pending list
   * - R16
     - the own extraction must agree with signoff's reading of an inductor
     - medium
     - the device is named ``inductor``, and the schematic's first pin sits on the PCell's LB pin
     - extract.test extract-1.10 (the schematic's first pin on LB), extract-1.11 (a device named inductor2 is refused), extract-5.1 and extract-5.2 (KLayout-PEX netlist with the isolated sizes, LB first)
     - done
   * - R17
     - a row with samples skips the corners
     - medium
     - the corner rows carry no samples, and the mismatch rows repeat them with samples
     - ``signoff run signoff/lna9g5.toml``: the spec's corner rows and the six mismatch rows all run
     - done
   * - R18
     - mismatch was held at typical alone, and fails at the corners (8.61 mA, S11 -9.91 dB)
     - high
     - Q1 as five instances, RB1 and RB3 raised together with CB3, a spread-aware current trim and the input re-centred, see `Mismatch at the corners (R18)`_
     - the six mismatch rows run 30 samples at each of the nine corners in ``signoff run signoff/lna9g5.toml``; ``make sensitivity`` shares the spread out by device; ``make crossings`` runs the slow cold and fast hot crossings
     - met on the extracted netlist at d4d0471 (icc_mismatch 6.98 mA, s11_mismatch -10.36 dB worst)
   * - R19
     - the cascode device passes 1.5 V of VCE under drive
     - high
     - RFEED onto a decoupled vf lowers Q2's DC VCE, see `Drive and start-up (R19, R20)`_
     - the p1db bench prints vce_peak_v at -20 dBm, and signoff's stretch row vce_drive judges it at 2.75 V at every corner (on the drive bench since 8df6474, see R35); bench.test bench-vce-1 to bench-vce-4
     - met on the extracted netlist, 1.495 V at worst at 64cd381 and 1.424 V at 8df6474
   * - R20
     - start-up overstresses the cascode
     - high
     - RFEED and the capacitance on vf slow Q2's collector, and RBLEED holds the cascode node down, see `Drive and start-up (R19, R20)`_
     - the settle bench prints vce_peak_v while VCC steps on in 1 ns, judged by the stretch row vce_startup at every corner
     - met on the extracted netlist, 1.495 V at worst at 64cd381 and 1.480 V at 8df6474. Q1 is still biased after Q2, because Rbias x C2 sets it, and the cascode node is held down instead.
   * - R21
     - the bias loop's phase margin was checked on the schematic alone
     - medium
     - CB3 across RB3 carries Q3's base past RB3's pole, and CCOMP stays at 1 pF, see `The bias loop`_
     - the loop bench (``lambdamatch loop``, a command bench) breaks every sg13_hv_nmos finger whose gate is on c3 at its pin on vb in the netlist that signoff hands over, and the row bias_phase_margin judges it at every corner; ``size`` runs the same code on its own schematic netlist; loop.test loop-13 to loop-20 (loop-19 holds signoff's figure on the schematic to size's printed one)
     - met on the extracted netlist at dc8d18b, 70.16 degrees at worst
   * - R22
     - extraction detunes the output tank by about 1 GHz
     - high
     - ``make parasitics`` writes the wiring capacitance of the tuned nets to the committed designs/lna9g5/parasitics.tcl, and ``make size`` sizes with it (``size -parasitics``), see `The tuned nets`_
     - tuning.test tuning-7 reads where the extracted S22 is least at tt
     - re-centred at dc8d18b: S22 is least at 9.50 GHz at tt, against 8.79 GHz before
   * - R23
     - a two-pass sizing could not pass the rebuilt check
     - medium
     - the tuned nets' capacitances are a committed source that ``make parasitics`` writes and ``make size`` reads
     - tests/parasitics.test parasitics-15 fails when the file is stale against the extraction
     - done
   * - R24
     - the loop probe could not find the follower's fingers in the extracted netlist
     - medium
     - the layout labels the follower's output vb, and the loop is broken by connectivity
     - loop.test loop-18 counts the four broken fingers of the extracted MF, two by drain and two by source
     - done
   * - R25
     - lowering RB3 alone undoes R3 (Icc 3.66 mA, S21 14.35 dB, S11 -8.35 dB)
     - high
     - RB3 was not lowered. CB3 carries the loop past RB3's pole (R21), and RB1 and RB3 were raised together at their ratio (R18).
     - the icc, s21 and s11 rows and their mismatch rows in ``signoff run signoff/lna9g5.toml``
     - met on the extracted netlist; RB1 and RB3 were not lowered and their noise cost was not measured
   * - R26
     - a refusal test would keep the next release's cell out of reach
     - medium
     - ten more DRC-clean inductor2 geometries (3 and 4 turns, up to w 8 um, d 140 um, 4.58 nH) in lib/spiral.tcl, and ``size`` refuses an f0 outside the list's reach before any run
     - each new geometry passed by the kit's KLayout deck through tests/cases/spiral_drc.tcl; retarget.test retarget-2 (``size -f0 5.8G`` completes, L1 drawn as 3.126 nH); cli.test cli-12 and cli-13 (an f0 just under and just over the range)
     - done
   * - R27
     - a failing crossing had no key for the pending list
     - medium
     - none needed, because every row is met at the crossings and no crossing row was added
     - ``make crossings``, see `Crossings`_
     - every crossing row met at 8df6474
   * - R28
     - the cascode's current ran through straps and via stacks drawn for bias currents (Q2's collector through 0.23 um of Metal1 at 5.20 mA)
     - high
     - Q2's collector and emitter and the Q1 collectors are drawn for 8 mA, see *Current density of lna9g5*
     - ``make em`` (lib/em.tcl) in ``make test``: every strap and stack that the layout records, against the *SG13G2 Process Specification*, section 2.15, derated to 125 C; em.test (em-metal-1 to em-limit-5: each rule just under and just over its limit; em-worst-1 and em-rank-1: worst picks in both orders; em-read-1 to em-read-5: missing and garbled operating points; em-kcl-1: a path's current against a second deck); the fault q2_collector_strap, which signoff's faults check runs
     - mended: every path passes, the least margin 15.1 % at 8df6474 (11.7 % at ec46b69)
   * - R29
     - the block's margins rest on an ideal ground
     - high
     - the ports' reference planes at the core: RFIN's and RFOUT's signal pads each between two ground pads, LE's LA pin on one of RFIN's, and a TopMetal2 ground plane under the bias row on which CBYP, CDEC, RDAMP and ROUT land, see `Ground return (R29, R34)`_
     - ``make wires`` in ``make test``, with a ground bar for each return; layout.test layout-rf-2 (LE lands on RFIN's ground pad), layout-ground-1 (each signal pad between its two ground pads) and layout-ground-2; wires.test wires-ground-1 to wires-ground-10; ``tclsh tests/cases/ground_probe.tcl`` for the room left
     - mended: every row passes with the ground bars at every corner, mu the closest at 1.074 (41dfb20); signoff still judges the ideal ground, as its benches must
   * - R30
     - the VCE peaks held only without mismatch
     - medium
     - RFEED from 2 Rs to 2.2 Rs, see `VCE peaks under mismatch and combined stress (R30)`_
     - ``make vce-peaks`` (lib/vcepeaks.tcl, tests/vcepeaks.test): the settle and drive benches with 30 fixed-seed samples at their worst corners at 2.75 V, and the settle bench under a -20 dBm tone
     - mended: every peak is at most 1.497 V (8df6474, and again at 41dfb20)
   * - R31
     - the binding rows hold on new seeds, with the supply current closest (7.897 mA)
     - low
     - none needed; the supply current stays the row to watch when the layout changes
     - icc_mismatch in ``signoff run signoff/lna9g5.toml``. The review's 100-seed run is not part of the project.
     - no change
   * - R32
     - a re-sized block is drawn dirty (MIM.e and TM1.b at 5.8 GHz, TM2.bR at 7 GHz)
     - medium
     - planned for the next release: a floorplan placed from the devices' sizes, and a signoff configuration for each cell
     - nothing yet
     - not built (lambdamatch:cell:lna5g8 in signoff/pending). *lambdamatch*, section The flow, says that a re-sized layout is not checked, and names the deck's markers at 7, 5.8 and 22 GHz (TM2.bR, MIM.e and TM1.b, TM2.bR) with the commands that show them; 12 and 16 GHz draw clean.
   * - R33
     - a mismatch seed written only as ``set rndseed`` is no seed
     - medium
     - every deck that draws mismatch sets ``.option seed`` (lib/ngspice.tcl, lib/size.tcl, lib/em.tcl)
     - em.test em-deck-1 holds the seed line in the ``make em`` deck; no test checks it in the other decks
     - done
   * - R34
     - one inductance under the cell's VSS misjudges the ground
     - medium
     - each return on its own ground bar in ``make wires`` (``wires::ground_bars``), from its landing to the nearest ground pin of its own port
     - wires.test wires-ground-1 (one bar against the formula worked in the test), wires-ground-2 (a landing farther away reads more), wires-ground-3 (the nearest pin, in either order), wires-ground-4 to wires-ground-9 (no landing, a pin on no net or on a second net, a port with no pins, a garbled return), wires-insert-1 and wires-insert-2 (where each bar goes in the netlist)
     - done; the bars leave out the current that spreads through the plane and the impedance between the two ports' pins
   * - R35
     - the stretch rows with samples and the next release overrun CI
     - low
     - the drive bench applies the -20 dBm level alone for vce_drive, so the p1db bench runs at 2.5 V alone; the VCE peaks with samples and under a tone run outside CI (``make vce-peaks``)
     - ``.ci/run`` on two cores
     - done; ``.ci/run`` on a clean clone on two cores took 2161 s at 29d7d53, when the p1db bench ran at both supplies, 1620 s at 73e0125, with p1db at 2.5 V and no drive bench, and 1862 s at 64c322f with the drive bench
   * - R36
     - the bias row's straps read no current by device name in the extracted netlist (MP2 is twenty fingers, drain and source swapped in turn)
     - medium
     - ``make em`` takes terminal currents from the schematic netlist, and the layout labels pg
     - em.test em-mp2-1 holds MP2's drain current in the schematic netlist to the sum over its extracted fingers (21 at 8df6474, their gates on pg), each taken at its pin on c3, within 1 %
     - done; MP2's straps are drawn for 0.75 mA
   * - R37
     - an unmet stretch row cannot stand in signoff/pending
     - low
     - unmet stretch rows are named in *lambdamatch*, section The block, from signoff's notes
     - *lambdamatch*, section The block
     - no stretch row is unmet; set_recovery has no bench yet and is not measured
   * - R38
     - the current-density check must see the largest currents
     - medium
     - ``make em`` runs the nine corners and the eight crossings at 2.5 V and 2.75 V, and 30 fixed-seed mismatch samples at every corner at 2.75 V, and judges each path on its largest current
     - ``make em``
     - done; Q2 carries 7.02 mA at most at 8df6474, at hbt_bcs_res_bcs_cap_wcs, 2.75 V, seed 2
   * - R39
     - in an inverse-mode cascode the stress rows read the wrong junction
     - medium
     - planned for an inverse-mode cell: a row for Q2's emitter-base reverse voltage at 2.75 V, drive and start-up included, and documents that give the reverse-mode figures as the model card's
     - nothing yet
     - not built (next release)
   * - R40
     - a charge sink at the cascode node costs the noise match (1 pF: S21 13.96 dB, NF 3.88 dB at the slow hot corner)
     - high
     - none. The candidate was rejected, because x1 becomes a current divider and Q2's collector-substrate junction is on the output, not on x1.
     - nothing
     - rejected as a hardening candidate
   * - R41
     - the injector returns its current to VSS, not to Q2's substrate
     - medium
     - the injector between Q2's collector and its substrate pin, both found by connectivity; the pins are found (lib/strike.tcl), the module is compiled (lib/injector.tcl), and it is not yet placed in a netlist
     - strike.test strike-pins-1 to -3; injector.test injector-3
     - partly built (lambdamatch:set:injector)
   * - R42
     - a box-limited chord makes the angle trend fall by construction
     - medium
     - the tilt along the emitter stripe, the chord d_c / cos(angle) in lib/charge.tcl, see doc/set-model.md
     - charge.test charge-3 (the chord does not shrink from 0 to 15 to 30 degrees)
     - done for the model; the angle trend of the study is not built (lambdamatch:set:angle_trend)
   * - R43
     - the duration's step from 0 to 15 degrees is under one sample
     - medium
     - recovery and duration from crossings interpolated between samples (lib/strike.tcl)
     - strike.test strike-cross-1 (a crossing moved by a quarter of a sample), strike-recovery-1 and strike-duration-1 (a wave that crosses back)
     - the reading is built; the angle study is not (lambdamatch:set:angle_trend)
   * - R44
     - the depth law and the charge law disagree at VC = 0 V
     - medium
     - one law, Q(VC) = charge per micron x (1 + mu_n / mu_p) W(VC) / cos(angle), which keeps the built-in potential; table rows from -0.8 V to 6 V, see doc/set-model.md
     - charge.test charge-4 (at 0 V the charge is sqrt(0.8 / 3.3) of that at 2.5 V, and none at -0.8 V), charge-2 and charge-8
     - done
   * - R45
     - a strike overstresses Q2's collector-base junction (VCB 4.1 V against BVCBO 3.8 V at LET 80)
     - high
     - the study reports Q2's peak VCB and VCE under each strike against the breakdown minima of the *SG13G2 Process Specification* (section 3.1); with this project's charge model VCB stays at 1.02 V or less, but VCE reaches 1.78 to 1.88 V at LET 50 and 80, over BVCEO's 1.4 V
     - ``make set-study``, designs/lna9g5/set/report.md at 42f5efc
     - reported, not mended: the figure for the hardened cascode to beat
   * - C1
     - supply inductance detunes the output tank (S22 -8.90 dB with 0.5 nH of bond wire and no decoupling)
     - high
     - CDEC, and CDAMP in series with RDAMP, at L1's supply pin, see `C1. Supply inductance and the output tank`_
     - design.test design-supply-1 and design-supply-3; the rows s21_supply_wire, s11_supply_wire, s22_supply_wire, stability_supply_wire and nf_supply_wire at every corner
     - met. design-supply-2 was a listed miss from the current-density repair (S22 -9.58 dB at tt on the bare schematic, which lacks the sizing's wiring capacitance on c2) until the ground repair; at 41dfb20 it reads -10.04 dB and is a test of the full suite again.
   * - C2
     - a wire over a turn of a spiral shorts it without changing its nets
     - medium
     - the own check compares the top metals and vias inside each IND marker with the PCell drawn alone, see `C2. Inductor shorted by its own wiring`_
     - extract.test extract-3.3 and extract-3.4
     - done
   * - C3
     - the bias loop oscillates unseen by linearised runs (37.0 degrees of phase margin with 1 pF of CCOMP)
     - high
     - ``size`` breaks the loop with Tian's probe at all nine corners and sets CCOMP for at least 60 degrees, see `C3. Bias loop stability`_
     - loop.test loop-1; the rows bias_settle, bias_ripple and bias_phase_margin (R21)
     - met: 68.3 degrees at worst with 8 pF at f028443, and with CB3 (R21) 1 pF of CCOMP is enough again
   * - C4
     - wiring inductance, missing from the extracted netlist, degrades S21 and S11 (12.61 dB and -6.28 dB on the first layout)
     - high
     - the VSS rail under the HBT row (emitter return 6.6 pH), and ``make wires`` counts the RF wires, see `C4. Wiring inductance`_
     - ``make wires`` in ``make test``
     - met. design-wire-1 stays a listed miss until ``size`` counts the wires in Le, Lg and L1.

Mismatch at the corners (R18)
-----------------------------

The kit varies the area of every npn13G2 instance by 10 % (one sigma), whatever its Nx. In the drawn block of commit aa54612, Q1 was one Nx = 10 device and its replica Q3 one Nx = 1 device, so the ratio of their currents carried about 14 % of spread. With 30 samples at each of the nine corners, ``signoff run signoff/lna9g5.toml --only spec`` read the supply current at 8.61 mA (hbt_bcs_res_bcs_cap_wcs, sample 25) and S11 at -9.91 dB (hbt_bcs_res_wcs_cap_bcs, sample 12).

``make sensitivity`` runs the supply and sp benches on the extracted netlist with 60 fixed seeds, first with every device's mismatch on, then with one device group or one HBT at a time, and gives each case's variance as a share of the whole. On the old block (the extracted netlist of commit aa54612) it read:

.. list-table::
   :header-rows: 1

   * - case
     - supply current sigma at hbt_bcs_res_bcs_cap_wcs
     - share
     - S11 sigma at hbt_bcs_res_wcs_cap_bcs
     - share
   * - every device
     - 0.759 mA
     - 1
     - 1.00 dB
     - 1
   * - Q1 alone
     - 0.440 mA
     - 0.34
     - 0.96 dB
     - 0.92
   * - Q3 alone
     - 0.480 mA
     - 0.40
     - 0.10 dB
     - 0.01
   * - rppd, MIM and MOS groups
     - 0.032 mA at most
     - 0.002 at most
     - 0.017 dB at most
     - 0.000

The current spread therefore came from Q1 and Q3 in about equal parts, and the S11 spread from Q1's own capacitance alone. With 60 samples a share is known to about 25 %.

The block was mended in the steps below, each tried on the schematic netlist with 100 to 300 fixed-seed samples before it was drawn. These trial figures cannot be rerun, because the script that ran them was not kept. Step 5's -10.79 dB is the s11 row of the sign-off run at the end of this section.

.. list-table::
   :header-rows: 1

   * - step
     - change
     - effect on the schematic
   * - 1
     - Q1 drawn as five Nx = 2 instances (Q1A to Q1E)
     - S11 sigma at the fast cold corner 0.84 to 0.38 dB, supply current sigma 0.60 to 0.48 mA
   * - 2
     - RB1 and RB3 raised together at their ratio, from 60 Rs to 180 Rs (9 and 90 kohm), with CB3 (0.5 pF) across RB3
     - current sigma 0.48 to 0.39 mA. CB3 keeps the bias loop at 86 degrees of phase margin with CCOMP at 1 pF, where RB3 alone left 56 degrees with 16 pF.
   * - 3
     - MP1 of four fingers, so that its VSG sits near threshold, and the Q2 divider at 10 to 15 times Q2's hot base current
     - the worst-corner current falls from 6.78 to 6.54 mA while the slow hot corner's current rises by 9 %, which is 0.15 dB of S21 there
   * - 4
     - ``size`` trims RREF until the worst corner plus three sigma of 30 fixed-seed samples sits at 97 % of ``-icc``
     - worst corner 6.52 mA, 7.77 mA with three sigma
   * - 5
     - Le picked again from the clean spirals for Re(Zin) = Rs with the spiral model, and C2 trimmed to -6 ohm of input reactance at typical
     - S11 at the slow hot corner, the thinnest after extraction, from -9.92 to -10.79 dB on the extracted netlist

Two other steps were tried in the same way and not kept, and their figures cannot be rerun either. A Q1 of five Nx = 4 instances with a replica of two (the same ratio) halved the current spread, but the lower current density cost 0.7 dB of S21 at the slow hot corner. A lower effective fT (8 or 9 times f0) gained only 0.3 to 0.5 dB of S11 at the slow hot corner for 0.9 to 1.8 dB of gain.

On the extracted netlist of the mended block, ``make sensitivity`` (60 samples) reads a supply current sigma of 0.396 mA, of which Q3 alone gives 0.351 mA (share 0.79) and each Q1 instance 0.066 mA. S11's sigma is 0.40 dB, each Q1 instance giving 0.20 dB. The rppd, MIM and MOS groups give under 0.03 mA and 0.02 dB. Q3 is now the largest source of current spread, and splitting it would double the replica's current.

``signoff run signoff/lna9g5.toml`` on the mended block passes every spec row at all nine corners and on the 270 mismatch samples:

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - where
   * - icc_mismatch
     - 6.98 mA (at most 8)
     - hbt_bcs_res_bcs_cap_wcs
   * - s11_mismatch
     - -10.36 dB (at most -10)
     - hbt_wcs_res_wcs_cap_wcs
   * - s21_mismatch
     - 15.70 dB (at least 15)
     - hbt_wcs_res_bcs_cap_wcs
   * - s11
     - -10.79 dB
     - hbt_wcs_res_wcs_cap_wcs

The mended block's ``make sensitivity`` and ``signoff run signoff/lna9g5.toml`` were run on the work tree that became commit d4d0471 (parent aa54612).

Drive and start-up (R19, R20)
-----------------------------

The p1db bench drives RFIN from a 50 ohm source at 9.5 GHz. Each drive level restarts from the operating point and settles for four Rbias x C2 before 16 periods are read by Fourier at 32 points a period. The bench takes the small-signal gain at -40 dBm and the peak VCE of every HBT at -20 dBm, then steps up by 5 dB to the first level 1 dB under gain, bisects four times, and interpolates in dB. A run takes 7 or 8 levels, about 110 to 180 s on the extracted netlist with eight runs sharing eight cores. The same bench gives the stretch row ip1db at 2.5 V and vce_drive at 2.75 V.

Before the mend, Q2 sat at 1.36 V of DC VCE at 2.75 V and its collector swung by about 0.5 V at -20 dBm. When VCC stepped on, Q2's collector followed VCC through L1 within 1 ns while its emitter was still near ground, and later Q1 stood off with the cascode node floating up to Q2's base less a small VBE. The mend has two parts:

.. list-table::
   :header-rows: 1

   * - change
     - what it does
   * - RFEED (2 Rs, 20 um wide) from VCC to vf, with L1, R2, CDEC and CDAMP on vf, and CDEC raised from 4 pF to 28 pF (four instances, because the kit allows at most 5625 um² a MIM device)
     - drops about 0.55 V, so Q2's DC VCE at 2.75 V falls from 1.36 V to 0.81 V (0.77 V at 2.5 V, schematic at tt) and its swing at -20 dBm stays under 1.5 V. RFEED and the 32 pF of CDEC and CDAMP on vf slow Q2's collector to a time constant of about 3.2 ns when VCC steps on.
   * - RBLEED (120 Rs) from the cascode node x1 to VSS
     - carries about 0.2 mA through Q2, so the cascode node sits at Q2's base less the VBE of that current while Q1's base is still charging C2

The issue asked for Q1 to be biased no later than Q2. That order was not reached. Q1's base charges C2 through RB1 with Rbias x C2 (20.5 ns now), so it is biased 30 to 45 ns after the step, and Q2's base must follow VCC within a few nanoseconds, or Q2's VCE is the whole supply. A slower Q2 base was tried on the schematic (CBYP at 40 pF, with RFEED and RBLEED), and Q2's VCE peaked at 2.70 V and Q6's at 2.74 V at tt. A capacitive divider that lifts Q2's base with VCC (CBYP split between VCC and VSS) held Q2 at the step but raised the replica Q3 to 1.52 V at the fast cold corner. It was not kept, because RFEED's time constant does the same for Q2. A bleeder on the replica's cascode node was tried too and not kept, because the bias loop senses Q6's collector current, which then holds the bleed too, so Q1's current fell and S21 lost 0.13 dB at the slow hot corner on the schematic.

These schematic trials were run at single corners with exploration decks built around the sizing of commit 64cd381 by ``netlist::spice``. The decks were not kept, so the trial figures cannot be rerun. The table below is from the extracted netlists. Its before column was run with ``signoff sim signoff/lna9g5.toml p1db`` and ``signoff sim signoff/lna9g5.toml settle`` on a work tree of commit a9aa2b5 that held the lib/emit.tcl and p1db bench entry of 64cd381. The after column is ``signoff run signoff/lna9g5.toml`` on the work tree of commit 64cd381.

.. list-table::
   :header-rows: 1

   * - row
     - before, worst
     - after, worst
     - limit
   * - vce_drive (stretch)
     - 2.047 V at hbt_bcs_res_wcs_cap_bcs
     - 1.495 V at hbt_bcs_res_wcs_cap_bcs
     - at most 1.5 V
   * - vce_startup (stretch)
     - 2.658 V at hbt_wcs_res_wcs_cap_wcs
     - 1.495 V at hbt_wcs_res_bcs_cap_bcs
     - at most 1.5 V
   * - ip1db (stretch)
     - -17.64 dBm at hbt_wcs_res_wcs_cap_bcs
     - -19.76 dBm at hbt_bcs_res_wcs_cap_bcs
     - at least -20 dBm
   * - s21
     - 15.88 dB
     - 15.84 dB at hbt_wcs_res_bcs_cap_wcs
     - at least 15 dB
   * - s21_mismatch
     - 15.70 dB
     - 15.70 dB
     - at least 15 dB
   * - s11_mismatch
     - -10.36 dB
     - -10.30 dB at hbt_wcs_res_wcs_cap_wcs
     - at most -10 dB
   * - icc_mismatch
     - 6.96 mA
     - 7.26 mA at hbt_bcs_res_bcs_cap_wcs
     - at most 8 mA
   * - vce
     - 1.379 V
     - 1.359 V at hbt_bcs_res_wcs_cap_wcs
     - at most 1.5 V

Every binding row still holds. The three stretch rows are met with little room. The fast cold corner with res wcs and cap bcs has the most gain, so it both swings furthest and compresses first, and RFEED trades ip1db there against vce_drive. On the schematic, RFEED at 80 ohm left vce_drive at 1.58 V and at 100 ohm ip1db at -19.9 dBm at that corner. These two figures came from the same exploration decks and cannot be rerun. The slow hot corners hold vce_startup at 1.49 V, where RBLEED's 0.2 mA leaves the cascode node floating highest. The before figures of the issue (commit aa54612, Q2 at 1.86 V at -20 dBm, typ) were not run again.

Re-centred on the extraction, and the bias loop there (R21, R22)
----------------------------------------------------------------

The bias loop
~~~~~~~~~~~~~

The loop bench is ``lambdamatch loop``, run by signoff as the command bench named loop. It reads ``$SIGNOFF_NETLIST``, adds vb and vb_probe to the cell's ports, moves the pin on vb of every sg13_hv_nmos finger whose gate is on c3 to vb_probe, and puts Tian's voltage and current probes between the two. The layout labels vb, so the extracted netlist names the follower's output. ``size`` measures its own schematic netlist with the same procedure (``loop::bias_margin``), so the two figures agree on the schematic. loop.test loop-19 runs ``signoff sim signoff/lna9g5.toml loop --schematic`` and reads 86.389 degrees at hbt_bcs_res_wcs_cap_bcs, the figure that size printed. loop.test loop-1 holds the probe, within 0.5 degree, to a two-pole loop whose margin the test solves from its closed form.

R21's figures (68.3 degrees on the schematic, 54.5 extracted) were read before CB3 (0.5 pF across RB3) was added for mismatch, in the commit that drew Q1 as five instances (d4d0471). CB3 is the mend at the cause that the issue names. It carries Q3's base past RB3's pole, and CCOMP stays at 1 pF. No other loop change was made here, so RB1 and RB3 were not lowered and their noise cost was not measured. On the extracted netlist of commit 7d1d7ec with only the vb label added, the bench read 69.68 degrees at hbt_bcs_res_wcs_cap_bcs. No commit holds that labelled extraction, so this figure cannot be rerun. After the re-centring below, ``signoff run signoff/lna9g5.toml`` at dc8d18b reads 70.16 degrees there, 75.60 at best, with the unity-gain frequency between 0.45 and 0.91 GHz. The 16 degrees that the extraction takes off the schematic's 86.4 were not traced to a net.

The tuned nets
~~~~~~~~~~~~~~

``tclsh lib/parasitics.tcl write`` (``make parasitics``) sums, from the extracted top cell, every capacitor between a tuned net (RFIN, g1, b1, e1, c2, RFOUT) and any other net, and keeps a capacitor between two tuned nets as a pair. The layout now labels g1, which the extraction called LB before. ``size -parasitics FILE`` adds these as capacitors to VSS, or between the pair, in every deck of the sizing except the loop's, and centres LG, L1 and C1 with them. The largest figures are on RFOUT (66 fF, of which about 44 fF couple to vf where the RFOUT wire runs over CDEC) and c2 (46 fF). Three more changes came with it:

.. list-table::
   :header-rows: 1

   * - change
     - why
   * - LG found by Newton steps on Im(Zin), not by one straight-line step
     - the wiring at g1 shunts the coil, so one step left Im(Zin) at -22 ohm, not at the aim. This figure came from the trial sizing, which was not kept, and cannot be rerun.
   * - LG drawn at or under the wanted value (``spiral::pick_under``), C2 taking up the rest
     - the nearest pick flipped between the 2-turn and the 3-turn families with a few fF at g1, and the sizing and its extraction never agreed
   * - the input aim from -6 to -3 ohm at typical, and R2 from 5 Rs to 6 Rs
     - the wiring is now counted, so the aim holds the corners alone. R2 raises the tank's resistance that the slow hot corner's S21 depends on.

The trials were run with an exploration script that sized, drew and extracted a variant in its own folder and ran ``signoff sim`` on it. The script was not kept, so the three trial rows (-6 ohm, -3 ohm and 0 ohm with R2 at 5 Rs) cannot be rerun. Each row is the worst over the nine corners of the extracted netlist, with the 270 mismatch samples in brackets:

.. list-table::
   :header-rows: 1

   * - variant
     - S21 (dB)
     - S11 (dB)
     - S22 (dB)
     - NF (dB)
     - ip1db (dBm)
     - vce_drive (V)
   * - before (7d1d7ec, labels added)
     - 15.84 (15.70)
     - -10.81 (-10.30)
     - -12.25 (-11.35)
     - 1.89 (1.93)
     - -19.76
     - 1.495
   * - re-centred, -6 ohm, R2 5 Rs
     - 15.63 (15.45)
     - -11.35 (-10.80)
     - -17.38 (-16.51)
     - 1.88 (1.91)
     - -18.21
     - 1.408
   * - -3 ohm, R2 5 Rs
     - 15.59 (15.41)
     - -12.10 (-11.48)
     - -17.50 (-16.62)
     - 1.89 (1.91)
     - -18.22
     - 1.408
   * - 0 ohm, R2 5 Rs (LG drawn as the 3-turn 1.603 nH)
     - 15.89 (15.72)
     - -11.18 (-10.46)
     - -18.10 (-17.21)
     - 1.97 (2.01)
     - not run
     - not run
   * - -3 ohm, R2 6 Rs (kept)
     - 16.25 (16.13)
     - -12.14 (-11.34)
     - -18.29 (-17.49)
     - 1.87 (1.91)
     - -18.90
     - 1.480

The before row's S21, S11 and S22 were run again with ``signoff sim`` on the extraction of commit 7d1d7ec with the vb and g1 labels added. No commit holds that labelled extraction, so these three figures cannot be rerun. Its mismatch, NF and stretch figures are those of ``signoff run signoff/lna9g5.toml`` on the work tree of 64cd381, whose design 7d1d7ec holds unchanged. The 0 ohm trial was not iterated with its own extraction, because its LG changed family. The kept row is ``signoff run signoff/lna9g5.toml`` on the work tree of commit dc8d18b, which passed every row (SIGNOFF PASS, 22 of 22 spec items). There the worst corner of S21 and NF is hbt_wcs_res_bcs_cap_wcs, and that of S11 and S22 is hbt_wcs_res_wcs_cap_wcs. S22 at tt is least at 9.504 GHz (tuning.test tuning-7), against 8.79 GHz before. vce_startup stays at 1.495 V at hbt_wcs_res_bcs_cap_bcs.

The committed parasitics file came from the second extraction of the kept variant, and the third extraction is within 10 % (or 2 fF) of it on every net and pair. L1 is now a 2-turn spiral (w 8 um, d 143 um, 1.302 nH) and LE w 8 um, d 50 um. L1's LB pin lands 18 um left of CDEC and reaches it along the vf bridge, about 15 pH of wire, so layout.test layout-cdec-1 and wires.test wires-estimate-3 are listed misses. ``make wires`` passes every row with that wire counted (S22 -11.94 dB worst). The block grew from 284,190 to 303,820 um².

Crossings
---------

``make crossings`` runs the supply, sp, noise and stress benches on the extracted netlist at the eight crossings that the specification's ranges allow: slow and cold (hbt wcs, MOS ss, -40 C) and fast and hot (hbt bcs, MOS ff, 125 C), each with res and cap at wcs and bcs, at 2.5 V and the stress bench at 2.75 V. No mismatch is applied there. Every row is met, so no crossing row was added to the configuration.

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - crossing
     - limit
   * - s21
     - 17.75 dB
     - fast_hot_res_bcs_cap_wcs
     - at least 15 dB
   * - nf
     - 1.37 dB
     - fast_hot_res_bcs_cap_wcs
     - at most 3.5 dB
   * - s11
     - -13.91 dB
     - fast_hot_res_wcs_cap_bcs
     - at most -10 dB
   * - s22
     - -17.48 dB
     - fast_hot_res_wcs_cap_wcs
     - at most -10 dB
   * - icc
     - 6.68 mA
     - fast_hot_res_bcs_cap_wcs
     - at most 8 mA
   * - vce
     - 1.345 V
     - slow_cold_res_wcs_cap_wcs
     - at most 1.5 V
   * - stability
     - 1.095
     - fast_hot_res_wcs_cap_bcs
     - at least 1
   * - s12 (stretch)
     - -44.09 dB
     - slow_cold_res_wcs_cap_bcs
     - at most -30 dB

This table is ``make crossings`` on the extracted block of commit 41dfb20, after the ground repair (at 8df6474 the binding rows read within 0.25 dB of these, and mu 1.080 at slow_cold_res_wcs_cap_bcs). The p1db, settle and loop benches, which carry the stretch rows of drive and start-up and the row bias_phase_margin, were not run at the crossings.

VCE peaks under mismatch and combined stress (R30)
--------------------------------------------------

The stretch rows vce_drive and vce_startup are judged by signoff at the nine corners without mismatch. ``make vce-peaks`` (lib/vcepeaks.tcl) runs them outside CI on the extracted netlist, each at the corner where it is worst, with 30 mismatch samples (seeds 1 to 30). It also runs the settle bench with a -20 dBm tone at 9.5 GHz from the 50 ohm source while VCC steps on. Every case is at 2.75 V.

.. list-table::
   :header-rows: 1

   * - case
     - bench
     - corner
     - runs
     - worst peak before (ec46b69)
     - worst peak after (8df6474)
     - after the ground repair (41dfb20)
   * - start-up
     - settle
     - hbt_wcs_res_bcs_cap_bcs
     - 30 samples
     - 1.5042 V on Q1, 3 runs over 1.5 V
     - 1.4868 V on Q1
     - 1.4922 V on Q1
   * - drive at -20 dBm
     - drive
     - hbt_bcs_res_wcs_cap_bcs
     - 30 samples
     - 1.5194 V on Q2, 5 runs over
     - 1.4568 V on Q2
     - 1.4632 V on Q2
   * - start-up under the tone
     - settle with the tone
     - hbt_wcs_res_bcs_cap_bcs
     - nominal
     - 1.5129 V on Q1
     - 1.4967 V on Q1
     - 1.4969 V on Q1
   * - start-up under the tone
     - settle with the tone
     - hbt_bcs_res_wcs_cap_bcs
     - nominal
     - 1.5111 V on Q2
     - 1.4949 V on Q2
     - 1.4921 V on Q2

Q2's drive peak is highest in the samples that draw the least current, because RFEED then drops the least. RFEED was raised from 2 Rs to 2.2 Rs (``size``'s rfeed_per_rs). A trial on the extracted netlist of ec46b69, with RFEED's length changed in the netlist alone, read the drive peak of seed 30 falling from 1.519 V to 1.421 V at 2.4 Rs, while S21 at hbt_wcs_res_bcs_cap_wcs moved by 0.003 dB and the input P1dB at hbt_bcs_res_wcs_cap_bcs fell from -18.75 to -19.86 dBm, so 2.2 Rs was taken. A smaller RBLEED (90 Rs) took the start-up peak of seed 28 from 1.504 V to 1.494 V. It was not taken, because it adds 0.075 mA to the supply current at its worst corner, and that is the binding row with the least margin under mismatch. With RFEED at 2.2 Rs, ``size`` also re-trimmed the divider (R1 and R3 from 1.33 to 1.72 kohm) and the mirror (MP2 of 21 fingers), and the start-up peaks fell below 1.5 V as well.

The before column is ``make vce-peaks`` on the extracted block of commit ec46b69, the after column the same command on the extracted block of 8df6474, and the last column the same command on the extracted block of 41dfb20 (874.7 s on four cores); no run is over 1.5 V there. The trials of RFEED and RBLEED are ``tclsh tests/cases/vce_mend_probe.tcl 9.0 22.945 rfeed`` and ``tclsh tests/cases/vce_mend_probe.tcl 7.425 17.2 rbleed`` on the extracted block of ec46b69 (RFEED 7.425 um and RBLEED 22.945 um long there). On the extracted block of 8df6474, ``signoff run signoff/lna9g5.toml`` reads ip1db at -19.23 dBm (at least -20), vce_drive at 1.424 V and vce_startup at 1.480 V, at the corners above.

Ground return (R29, R34)
------------------------

Signoff's benches reference the ports to the cell's VSS and take it as an ideal ground, because a signoff bench reaches the cell through its four ports alone. Before this repair ``make wires`` did the same, and the block's only VSS label sat on the rail beside RFOUT. tests/cases/ground_probe.tcl measures what a drawn ground costs. It puts the RF wires of ``make wires`` into the extracted netlist, adds an inductance in series with single returns, and runs the sp and noise benches at the nine corners. On the extracted block of 8df6474, before the ground pins were drawn, the worst values over the corners were:

.. list-table::
   :header-rows: 1

   * - returns given inductance
     - S21
     - S11
     - S22
     - mu
     - NF
   * - none (as ``make wires``)
     - 16.06 dB
     - -11.14 dB
     - -12.31 dB
     - 1.095
     - 1.90 dB
   * - LE 30 pH
     - 15.30 dB
     - -10.70 dB
     - -12.24 dB
     - 1.095
     - 1.92 dB
   * - LE 50 pH
     - 14.82 dB
     - -9.43 dB
     - -12.19 dB
     - 1.095
     - 1.94 dB
   * - CBYP, CDEC and ROUT 100 pH each
     - 16.02 dB
     - -11.20 dB
     - -10.72 dB
     - 1.044
     - 1.90 dB
   * - CBYP 200 pH
     - 16.22 dB
     - -11.52 dB
     - -11.89 dB
     - 0.793
     - 1.90 dB
   * - 50 pH more on the input wire
     - 16.02 dB
     - -10.36 dB
     - -12.32 dB
     - 1.095
     - 1.91 dB
   * - 100 pH more on the input wire
     - 15.97 dB
     - -9.64 dB
     - -12.33 dB
     - 1.095
     - 1.93 dB
   * - LE 15, CBYP 70, CDEC 30, ROUT 100 pH
     - 15.79 dB
     - -11.79 dB
     - -11.39 dB
     - 1.088
     - 1.91 dB

Run: ``tclsh tests/cases/ground_probe.tcl LE CBYP CDEC ROUT INPUT TAG`` with the inductances of each row, in pH, at commit 8df6474.

LE's return to the input's ground pins must therefore stay under about 20 pH and CBYP's under about 100 pH, and the input wiring can grow by about 50 pH. LE's share cannot be taken up by drawing a smaller spiral, because signoff judges the block with an ideal ground and would then see too little Le. ``wires::bar_inductance`` gives about 12 pH for 60 um of a 100 um wide TopMetal2 plane and about 53 pH for 175 um of a 150 um wide one. In this floorplan LG sits above the HBT row and LE below it, each with its pins against Q1. LE's pins sit at the middle of a side 126 um long (the PCell's marker is 60 um wider than the spiral) and LG's at the middle of a side 260 um long, so LE's return lands at least 60 um from any edge of the block, and ground pins beside RFIN at an edge would be more than 50 pH from it. Ground pins beside RFOUT at the right edge would be about 440 um (some 200 pH) from CBYP.

The mend: the ports' reference planes at the core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Of the two ways out that the earlier version of this section named, the ports' reference planes at the core was drawn; the other, the HBT row at an edge, would have moved LG, C2 and the output as well. Each port is a row of three pads on TopMetal2, a ground pad on VSS, the signal pad and a second ground pad, at the place where its returns land. The chip's line to a port ends on that row.

- RFIN: the three pads stand on the level of the VSS rail between LE's marker and the HBT row, left of LE's pins. LE is drawn mirrored (M0), so that its LA pin lands on the right-hand ground pad (G1) while its LB pin still meets Q1's emitter wire. The left-hand ground pad (G2) is the end of the rail on the strap left of LE. The two ground pads join on a TopMetal2 bar below the signal pad, which keeps 2 um from the diagonal edge of LE's marker. The signal pad reaches C2's top plate on TopMetal1, under G2, and RFIN's old wire from the left edge is gone.
- RFOUT: the signal pad stands on C1's bottom plate just past C1, between a ground pad over C1 and one beyond the signal pad, both dropped onto the VSS rail. RFOUT's 250 um wire to the right edge is gone, and with it most of RFOUT's wiring capacitance (66 fF before, 9.5 fF now). ROUT stands between CDEC's ground plate and C1's jumper, on Metal5 at both ends, and RDAMP's net dmp is labelled, so that ``make wires`` finds RDAMP in the extracted netlist.
- The ground plane: right of LE the VSS rail tops a TopMetal2 plane that fills the bottom of the block under CBYP, the bias row and CDEC, down to the substrate tie strip. The kit's deck refuses any TopMetal2 wider than 30 um both ways without slits (Slt.c), so the plane is a mesh of bars about 19 um tall and 5 um apart, joined by 10 um straps about every 60 um. CBYP, CDEC, RDAMP and ROUT land on it. Left of LE the strap and the bottom strip join the RFIN pads to the plane.

The layout records each ground pin (``layout::ground_pin``: port, net and place) and each return (``layout::ground_return``: where it lands, its port and the width of TopMetal2 that carries it). ``make wires`` gives each return its own straight bar on TopMetal2 (``wires::ground_bars``), as long as the path along x and y from its landing to the nearest ground pin of its port and as wide as that TopMetal2, by the same formula as the RF wires, and puts it in series between the return's device pin and VSS in its copy of the extracted netlist. LE returns to RFIN's pins; CBYP, CDEC, RDAMP (which carries CDAMP's current) and ROUT return to RFOUT's. A return over the plane is given the plane's height, 150 um, as its width. In the wired copy every ground pin is the subcircuit's VSS port, which the benches tie to their ground, so RFIN's source and RFOUT's load are each referenced to their ground pins, and the two pairs of pins are joined at the benches' ground, as a chip or a probe station joins them. The model has no impedance between the two pairs, and it leaves out the current that spreads through the plane from one return to another, the returns of the bias network and the substrate ties, and the resistance of the bars.

``tclsh lib/wires.tcl estimate`` at commit 41dfb20 lists the bars:

.. list-table::
   :header-rows: 1

   * - return
     - length
     - width
     - inductance
   * - LE to RFIN's ground pads
     - 17.5 um
     - 5.36 um
     - 7.1 pH
   * - CBYP to RFOUT's
     - 203.6 um
     - 150 um
     - 67.0 pH
   * - CDEC to RFOUT's
     - 22.2 um
     - 10 um
     - 8.2 pH
   * - RDAMP to RFOUT's
     - 210.2 um
     - 150 um
     - 70.4 pH
   * - ROUT to RFOUT's
     - 19.0 um
     - 6 um
     - 7.7 pH

With the bars and every RF wire, ``make wires`` passes every row at every corner. The worst values over the nine corners, without and with the wires, at commit 41dfb20:

.. list-table::
   :header-rows: 1

   * - row
     - without wires
     - with wires and ground bars
     - limit
   * - S21
     - 16.26 dB
     - 16.10 dB (hbt_wcs_res_bcs_cap_wcs)
     - at least 15 dB
   * - S11
     - -11.94 dB
     - -11.50 dB (hbt_wcs_res_wcs_cap_wcs)
     - at most -10 dB
   * - S22
     - -16.79 dB
     - -15.40 dB (hbt_wcs_res_wcs_cap_wcs)
     - at most -10 dB
   * - mu
     - 1.095
     - 1.074 (hbt_wcs_res_wcs_cap_bcs)
     - at least 1
   * - NF
     - 1.89 dB
     - 1.91 dB (hbt_wcs_res_bcs_cap_wcs)
     - at most 3.5 dB

Before the repair, ``make wires`` at 8df6474 read S11 -11.14 dB and S22 -12.31 dB with an ideal ground; S22 gains most, from the RFOUT wire that is gone. The block was re-centred on its new extraction (``make parasitics design`` and a new extraction, three passes, until the sizing and the extraction agreed within 1 %): L1 is now 143 um across (1.302 nH), C1 0.181 pF and C2 2.42 pF. ``signoff run signoff/lna9g5.toml`` at commit 41dfb20 passes every binding row at every corner and with mismatch (SIGNOFF PASS); its figures are in the README.

How much room is left was probed with more inductance on top of the bars (``tclsh tests/cases/ground_probe.tcl LE CBYP CDEC ROUT 0 TAG`` at commit 41dfb20, worst over the nine corners):

.. list-table::
   :header-rows: 1

   * - added to the bars of ``make wires``
     - S21
     - S11
     - S22
     - mu
   * - nothing
     - 16.10 dB
     - -11.50 dB
     - -15.40 dB
     - 1.074
   * - LE 10 pH
     - 15.85 dB
     - -11.85 dB
     - -15.37 dB
     - 1.077
   * - LE 20 pH
     - 15.60 dB
     - -11.06 dB
     - -15.36 dB
     - 1.079
   * - CBYP 50 pH
     - 16.14 dB
     - -11.60 dB
     - -15.29 dB
     - 1.008
   * - CBYP 100 pH
     - 16.19 dB
     - -11.72 dB
     - -15.18 dB
     - 0.831
   * - CDEC and ROUT 50 pH each
     - 16.13 dB
     - -11.42 dB
     - -13.68 dB
     - 1.063

Stability is the row closest to its limit. CBYP's return is the longest that matters, because Q2's base bypass stands at the left end of the bias row, about 200 um from RFOUT's pins, and about 50 pH more on it takes mu to 1. The estimate gives that return the plane's full height; were the current to keep to the rail's 12 um, the bar would read about 120 pH and mu would fall under 1. This is the weakest assumption of the check, and it is not measured: no field solver was run on the plane. Bringing CBYP nearer RFOUT's pins would lengthen Q2's base wire by as much.

The chip reaches each port on its own line to its row of pads. The block leaves TopMetal2 free above and left of RFIN's signal pad up to the g1 wire, and only an 8 um gap between RFOUT's pads and L1's marker, so a line on TopMetal2 reaches RFOUT's signal pad from the right along that gap, or passes under a ground pad on TopMetal1. A re-sized block is drawn with the same rows of pads, but no signoff configuration judges it (R32).

Sizing between the corners (R1, issue 4)
----------------------------------------

Before this change ``size`` chose Q1's Nx from the sweep tables, but took Cex from a small ngspice run of Q1 at the typical corner and centred the input there alone (LE for Re(Zin) = Rs, C2 for -3 ohm of input reactance). Now it works the input against the corners as follows. The figures are those of ``make design`` (``lambdamatch size -f0 9.5G -rs 50 -vcc 2.5 -icc 8m -parasitics designs/lna9g5/parasitics.tcl``) at commit b874731.

- Cex from the tables. At each table corner ``size`` takes Q1's current under the sized bias and reads gm and Cpi + Cmu of the five instances from the tables: typ 97.05 mS and 70.33 fF (fT 219.6 GHz), fast 122.4 mS and 63.26 fF (307.9 GHz), slow 76.15 mS and 78.38 fF (154.6 GHz). Cex brings the effective fT at the midpoints of the corners' extremes (99.26 mS, 70.82 fF) to 10 f0: 95.47 fF, against 106.2 fF from the typical run before. The tables' gm at typ is 8 % under that of the old typical run at the same current (97.05 against 104.9 mS). A sweep at a VCE of 1.25 V instead of 1.0 V read 2.5 % less gm still, so the VCE of the tables is not the cause; the cause was not found.
- LE is picked from the clean spirals for the least worst mismatch of Re(Zin) to Rs over the nine corners of the specification: 100.1 pH (w 8 um, d 46 um), with Re(Zin) from 40.8 ohm at hbt_wcs_res_wcs_cap_wcs to 61.6 ohm at hbt_bcs_res_bcs_cap_bcs. LG came out 1.653 nH wanted and is drawn at or under it, now as the 3-turn spiral w 5 um, d 85 um (1.603 nH), against the 2-turn d 163 um before.
- C2 is first set for -3 ohm at typical (2.42 pF), then searched by golden-section steps for the least worst S11 from 9 to 10 GHz over the nine corners, up to twice that value and at most 3 pF: 2.949 pF, worst -11.54 dB at hbt_bcs_res_bcs_cap_bcs in the sizing's decks, against -11.21 dB when centred at typical. The fast cold corners want more C2 still. Without the ceiling, three rounds of ``make parasitics`` and ``make design`` on an earlier step of this change ran C2 from 3.1 to 4.2, 5.8 and 8.0 pF: a larger plate adds wiring capacitance at g1 and c2, which asks for a larger C2 again.
- Where the worst of those corners keeps less than 1 dB under the s11 limit, ``size`` raises Cex by 25 % and sizes the input again, at most three times, and then refuses. At 9.5 GHz it does not raise. ``tclsh tests/cases/size_raise_probe.tcl OUT`` runs the committed command with the margin set to 3 dB and one raise allowed. On the sizing of 6ad0e6e the raise to 119.3 fF took LE to 115.1 pH and left the worst S11 at -11.55 dB, with Re(Zin) from 39.8 to 61.7 ohm, and the probe ended with the refusal line. The spread of Re(Zin) over the corners follows gm (76 to 122 mS from hot to cold), which Cex does not narrow, so a larger Cex buys no S11 at the worst corner here.

The new LG let the block shrink from 303,820 um2 (R29's layout) to 264,333 um2. With LG's smaller marker, the VCC strap between the spirals moved left, and its bar to the bias feed ran 70 um beside the 8 um c2 wire at 4.23 um: the kit's recommended rule TM2.bR (5 um where one line is wider than 2.5 um and the run is over 50 um) flagged it in signoff's drc check. The bar now keeps 5 um from the c2 wire and is 4.23 um tall; ``make em`` counts it as its own path.

With Cex at 95.47 fF the block had 0.5 dB more gain (commit 6ad0e6e: S21 16.78 dB at worst, against 16.26 dB at 41dfb20). ``signoff run signoff/lna9g5.toml`` there missed the stretch row ip1db (-20.18 dBm at hbt_bcs_res_wcs_cap_bcs, against at least -20), and ``make vce-peaks`` read Q2's peak VCE under a -20 dBm drive at 1.515 V at worst, with 9 of the 30 mismatch samples at the fast cold corner over 1.5 V, and 1.504 V at start-up under a tone at the fast corner (at 41dfb20: 1.463 V and 1.492 V). R2 across the output tank went from 6 Rs to 5.5 Rs (275 ohm) to take the gain back. After three rounds of ``make parasitics`` and ``make design`` the sizing and its extraction agree (C1 189.4 fF in the first round, 189.6 fF in the next two; the other elements unchanged). The table gives the extracted block's worst figures over the nine corners by ``signoff run signoff/lna9g5.toml`` at 41dfb20, at 6ad0e6e and at b874731, with the worst peaks of ``make vce-peaks``.

.. list-table::
   :header-rows: 1

   * - row
     - 41dfb20
     - 6ad0e6e
     - b874731
   * - S21, worst corner
     - 16.26 dB
     - 16.78 dB
     - 16.46 dB
   * - NF
     - 1.89 dB
     - 1.93 dB
     - 1.94 dB
   * - S11 from 9 to 10 GHz
     - -11.94 dB
     - -11.65 dB
     - -11.70 dB
   * - S22
     - -16.79 dB
     - -17.47 dB
     - -17.23 dB
   * - mu
     - 1.095
     - 1.095
     - 1.095
   * - S21, mismatch
     - 16.12 dB
     - 16.63 dB
     - 16.31 dB
   * - S11, mismatch
     - -11.16 dB
     - -10.74 dB
     - -10.78 dB
   * - S22, mismatch
     - -15.67 dB
     - not kept
     - -16.21 dB
   * - NF, mismatch
     - 1.92 dB
     - not kept
     - 1.98 dB
   * - supply current, mismatch
     - 7.26 mA
     - 7.27 mA
     - 7.27 mA
   * - input P1dB (stretch)
     - -19.49 dBm
     - -20.18 dBm
     - -19.83 dBm
   * - peak VCE at -20 dBm (stretch)
     - 1.433 V
     - 1.483 V
     - 1.430 V
   * - peak VCE at start-up (stretch)
     - 1.480 V
     - 1.481 V
     - 1.481 V
   * - vce-peaks: drive, 30 samples, fast cold
     - 1.463 V
     - 1.515 V (9 over 1.5 V)
     - 1.461 V
   * - vce-peaks: start-up, 30 samples, slow hot
     - 1.492 V
     - 1.493 V
     - 1.493 V
   * - vce-peaks: start-up under a tone, slow
     - 1.497 V
     - 1.499 V
     - 1.499 V
   * - vce-peaks: start-up under a tone, fast
     - 1.492 V
     - 1.504 V
     - 1.465 V

The 6ad0e6e column's S22, NF and mismatch figures were not kept: the run's report was emptied by the next run before they were copied, and the README held only its other figures. The sign-off at 6ad0e6e was run on the work tree just before that commit, whose design files were the same; the others are ``signoff run signoff/lna9g5.toml`` on the work tree of the named commit, and ``make vce-peaks`` on its extraction (1020.8 s at b874731 with three runs at once). Every binding row passes at b874731 (SIGNOFF PASS, faults 4 of 4), and so do ``make wires`` (S11 -11.47 dB, mu 1.095, S21 16.25 dB with the wires and ground bars), ``make em`` (354 paths, least margin 14.8 %) and ``make crossings`` (S11 -14.10 dB, mu 1.095 at worst).

What it costs: S11 under mismatch at the slow hot corner keeps 0.78 dB, against 1.16 dB at 41dfb20, and start-up under a tone at the slow corner keeps 1 mV under 1.5 V. The C2 search stops at its ceiling, where the fast cold corners still ask for more C2, while the worst S11 after extraction is at a slow hot corner; which change moved S11 there was not traced. The trade of R2 against the slow hot S21 was not searched beyond the one step.

C1. Supply inductance and the output tank
-----------------------------------------

L1 and R2 return to VCC, so the output tank is closed through whatever feeds the supply pin. With VCC fed through 0.5 nH of bond wire and no decoupling on the chip, the output match is lost. The test design-supply-1 runs the sp bench with that wire on the committed design with CDEC, CDAMP and RDAMP left out, and reads S22 at 9.5 GHz as -8.90 dB at the typical corner, where at most -10 dB is required. With them in place (design-supply-2) S22 is -36.06 dB.

The block therefore carries CDEC, a 4 pF MIM capacitor from VCC to VSS, and a second 4 pF capacitor CDAMP in series with the 10 ohm resistor RDAMP, which damps the resonance of the decoupling with the wire. The capacitors must sit at L1's supply pin. In the first layout they sat about a millimetre of wire away, and a probe that put 0.3 nH in series with L1's VCC pin of the extracted netlist read S22 of -9.4 dB at the typical corner. The probe was not committed, so this figure cannot be rerun. L1's LB pin now lands on CDEC's top plate, and ``make wires`` counts the 1.2 pH that is left. The benches sp_wire and noise_wire repeat the sp and noise benches with VCC fed through 0.5 nH, and the project's rows s21_supply_wire, s11_supply_wire, s22_supply_wire, stability_supply_wire and nf_supply_wire hold them to the specification's limits at every corner.

Run: ``LAMBDAMATCH_FULL=1 tclsh tests/all.tcl -file design.test`` at commit ea6e33d.

CDEC was raised to 28 pF in four instances at 64cd381, and L1 reaches it along the vf bridge since dc8d18b (see `Drive and start-up (R19, R20)`_ and `The tuned nets`_). From the current-density repair until the ground repair, design-supply-2 was a listed miss: the sizing centres L1 with the extracted wiring capacitance on c2, which the bare schematic lacks, so there S22 read -9.58 dB at tt. After the ground repair it reads -10.04 dB (``LAMBDAMATCH_FULL=1 tclsh tests/all.tcl -file design.test`` at 2c727ab), and it runs in the full suite again, with little room. design-supply-3 runs the same case with that capacitance and passes.

C2. Inductor shorted by its own wiring
--------------------------------------

A TopMetal2 wire that runs over a turn inside the IND marker merges with the spiral, so the kit's deck still finds one inductor on the same two nets. The own check that stands in for LVS extracts each inductor alone from a copy of the GDS, so it would read the right size. The own check now also compares the top metals and vias inside each IND marker of the full layout with those of the PCell drawn alone, except at its pins, and compares each inductor's sizes with the schematic inductor on the same nets. The test extract-3.3 draws a TopMetal2 bar across a turn inside the marker and must fail, and extract-3.4 runs a pin stub into the marker and must fail.

Run: ``LAMBDAMATCH_FULL=1 tclsh tests/all.tcl -file extract.test`` at commit f028443.

C3. Bias loop stability
-----------------------

Q3, Q6, the follower MF and the base resistors form a loop that operating-point, sp and noise runs linearise about its equilibrium, so none of them would show an oscillation. ``lambdamatch size`` now breaks the loop at the follower's source with Tian's probe (a voltage and a current injection, combined into the loop gain) at all nine corners. With the 1 pF of CCOMP of the earlier design, the loop gain at DC was 273 at the cold corners and the phase margin only 37.0 degrees (hbt_bcs_res_wcs_cap_bcs), so the case held. The sizing now doubles CCOMP until the margin is at least 60 degrees at every corner, which takes 8 pF and leaves 68.3 degrees at worst. The test loop-1 holds the probe to a two-pole loop whose margin the test solves from its closed form.

The settle bench also starts the block from a supply that steps on, runs for 40 times RB1 x C2 with the RF ports terminated, and measures the supply current between 30 and 40 time constants. The project's rows bias_settle and bias_ripple hold the error against the operating point and the peak-to-peak ripple under 1 % at every corner, on the extracted netlist.

Run: ``./lambdamatch size -f0 9.5G -rs 50 -vcc 2.5 -icc 8m`` at commit f028443.

Since CB3 was added across RB3 (d4d0471), 1 pF of CCOMP is enough again, and the loop is now broken at its pin on vb, see `The bias loop`_.

C4. Wiring inductance
---------------------

The extracted netlist holds the spirals and the wiring capacitance, but no wiring inductance, and signoff refuses an extracted netlist that holds an inductor element. ``make wires`` stands in for it. It estimates each RF wire of the layout template (``layout::rf_wires``) as a straight bar (Grover's formula, with the kit's metal thicknesses), puts it in series between the device pins it joins in a copy of the extracted netlist, and runs the sp and noise benches at all nine corners against the specification's limits.

On the first layout the case held badly. The emitter return ran from LE through a bridge and a strap past CBYP to the VSS rail at the bottom, about 120 pH against LE's 83 pH, and with the wires S21 fell to 12.61 dB and S11 rose to -6.28 dB. The VSS rail now runs under the HBT row, so that LE's LA pin lands on it, and the emitter return is 6.6 pH. Q2's base reaches CBYP through 30 pH, and CBYP's plate lands on the rail. With every listed wire in place, the worst S21 is 16.01 dB, S11 -10.55 dB, S22 -11.00 dB and NF 1.97 dB, and every row passes.

``size`` does not yet count the wires in Le, Lg and L1, so the listed miss design-wire-1 stays. The check leaves out wire resistance, the coupling between wires that are not in line, and the via stacks. Since the ground repair it no longer takes the VSS rail as an ideal ground: each return has its own bar to its port's ground pins, see `Ground return (R29, R34)`_.

Run: ``make wires`` at commit ea6e33d.
