# Current density of lna9g5

Every DC path of the lna9g5 layout is drawn for the largest current that it carries, and `make em` checks each one against the kit's electromigration limits. The kit's DRC deck does not check current density, and the `signoff` command judges none, so this check is the project's own. `make test` runs it after the build, and it fails when any path is over its limit.

## Limits

The limits are those of the *SG13G2 Process Specification*, Rev. 1.2, section 2.15 (Maximum Current Densities). They are rated for less than 0.01 % failures in 11 years at 105 C (appendix A.v of the same document).

| layer | limit at 105 C |
|---|---|
| Metal1 | 0.36 mA from 0.16 to 0.36 um wide, 1 mA/um above |
| Metal2 to Metal5 | 0.6 mA from 0.2 to 0.3 um wide, 2 mA/um above |
| TopMetal1 | 15 mA/um |
| TopMetal2 | 16 mA/um |
| Cont | 0.3 mA a contact |
| Via1 to Via4 | 0.4 mA a via |
| TopVia1 | 1.4 mA a via |
| TopVia2 | 10 mA a via |

The specification's hot corners run at 125 C, so every limit is derated to 125 C and the derated limit is held at every temperature. Black's equation with a current exponent of 2 and an activation energy of 0.9 eV gives the same life at 125 C with the currents scaled by 0.4997. The document gives neither constant. 0.9 eV is at the upper end of the values for Al-Cu lines and W plugs, and a larger activation energy derates more. The table sits in lib/em.tcl, and the layout generator sizes its straps from the same table.

A contact bar drawn by a PCell (the heads of rppd) is counted as the contacts of 0.16 um at 0.18 um spacing that fit its length. The metal inside the kit's npn13G2, MOS and inductor2 PCells is not checked. The HBT's own rating is NPN13G2_ICMAX, 3.5 mA for each emitter of 0.07 x 0.9 um in section 3.1 of the same document, and Q2 (Nx = 10) and each Q1 instance (Nx = 2) stay far under it.

## How the paths are drawn

The cascode current is drawn for the specification's supply limit (8 mA), and each of the five Q1 instances for a fifth of it.

| path | drawn |
|---|---|
| Q2 collector | a Metal1 plate over the whole contact stripe (18.5 um), into a stack of 40 x 2 cuts a level and 19 TopVia1 to TopMetal2, and a 2 um TopMetal2 bar to the c2 wire |
| Q1 collectors | a Metal1 plate over each stripe (3.7 um) into a stack to TopMetal1, and a TopMetal1 bus above the row that drops between Q1 and Q2 |
| Q2 emitter | fed from the x1 bus through a stack of 44 x 3 cuts and 21 TopVia1 along its whole emitter bar |
| Q1 emitters | a stack of 8 x 3 cuts and 3 TopVia1 on each instance, to the TopMetal2 bar down to LE |
| RFEED | a via row across its full 20 um width at both heads |

In the bias row each device terminal has a design current. The mirror output MP2, the replica Q3 and its cascode Q6, the Q2 divider R1 and R3 and the diodes Q4 and Q5 carry up to about 0.65 mA and are drawn for 0.75 mA. The VCC and VSS tracks, which carry two such branches, are drawn for 1.5 mA. RBLEED is drawn for 0.4 mA, and every other terminal (bases, the reference and the follower) for 0.15 mA. A track is as wide as the larger of its largest terminal current and half the sum of them. R1 and R3 are drawn 2 um wide, because the contact bar of a 1 um rppd head takes only 0.45 mA at 125 C.

## The check

The layout generator records every strap and via stack of a DC path in `layout::dc_paths`, with its net, layer, width across the current or cut count, and the schematic device terminals whose current flows through it. A bus is recorded segment by segment, each with the terminals on its side away from the feed. Equal fingers that share a current are recorded once with their count.

`make em` (`tclsh lib/em.tcl`) plans the layout from the committed sizing, puts a 0 V source in series with every pin of every device of the schematic netlist, and runs ngspice operating points in these cases:

| cases | supply | count |
|---|---|---|
| every corner of the specification | 2.5 V and 2.75 V | 18 |
| the slow cold and fast hot crossings, res and cap at both ends | 2.5 V and 2.75 V | 16 |
| 30 fixed-seed mismatch samples (seeds 1 to 30) at every corner | 2.75 V | 270 |

A path's current is the sum of its terminals' currents. The extracted netlist has the same operating point, because extraction adds no wire resistance, but it splits devices into fingers with drain and source swapped in turn, so the schematic's device names are used. The check prints every path against its limit, least margin first, with the case that gave it, and writes the table to build/em/report.md.

## Results

`make em` at commit 41dfb20 passes every one of the 353 paths; at 8df6474 it passed all 350, with the same least margins. The ground repair added the three paths of RFIN's ground pads (LE's current, 6.8 mA at most, through TopMetal2 at 66 % margin or more). The least margins are:

| path | drawn | limit | worst | case |
|---|---|---|---|---|
| Q1D collector plate | Metal1, 3.7 um | 1.849 mA | 1.570 mA (15.1 %) | hbt_bcs_res_bcs_cap_wcs, 2.75 V, seed 15 |
| Q3 and Q6 collector straps, MP2 source bar | Metal1, 1.51 um | 0.755 mA | 0.636 mA (15.7 %) | hbt_bcs_res_bcs_cap_wcs, 2.75 V, seed 9 |
| VCC feed riser and the VCC track | Metal2 and Metal3, 1.51 um | 1.509 mA | 1.223 mA (19.0 %) | fast_hot_res_bcs_cap_wcs, 2.75 V |
| RFEED contact bars | 58 contacts | 8.70 mA | 7.02 mA (19.2 %) | hbt_bcs_res_bcs_cap_wcs, 2.75 V, seed 2 |
| Q2 collector plate | Metal1, 18.5 um | 9.25 mA | 7.02 mA (24.0 %) | hbt_bcs_res_bcs_cap_wcs, 2.75 V, seed 2 |

At commit ec46b69, before RFEED was raised to 2.2 Rs and the divider re-trimmed, the least margin was 11.7 %, on the VCC feed riser (1.333 mA at fast_hot_res_bcs_cap_wcs, 2.75 V).

The planted fault q2_collector_strap (tests/faults/q2_collector_strap.patch) takes Q2's collector out through a 0.23 um Metal1 strap again, as the block was drawn before. `make em` then reports that strap at about 7 mA against 0.18 mA, and signoff's faults check holds it to that.

## What is left out

The check trusts the widths and cut counts that the generator records, and does not measure them on the GDS. The layout tests check that every record names a known layer and terminals of the topology, that Q2's collector plate spans its contact stripe, and that each track segment carries the terminals on its side away from the feed (layout-em-1 to layout-em-3). AC currents, the RF swing under drive and the currents while the supply steps on are not counted, only operating points.
