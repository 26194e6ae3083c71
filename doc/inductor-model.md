# Spiral inductor model

The kit draws octagonal spirals with the `inductor2` PCell of SG13_dev, but it gives them no simulation model. The kit's LVS deck and KLayout-PEX both write such a device as a subcircuit named `inductor` with the pins LB, LA and a substrate pin, and with the sizes `w`, `s`, `d` and `nr_r` in metres. The project's own model is that subcircuit, in models/inductor.spice, and the same formulas are in lib/spiral.tcl, which `lambdamatch size` uses to pick each spiral's geometry.

This is a model written here from textbook formulas. It is not a measured or EM-fitted model of the kit's spirals, and its figures carry the errors listed below.

## Circuit

| element | between | value |
|---|---|---|
| L1 | LB and the mid node | modified Wheeler formula with octagonal coefficients (K1 = 2.25, K2 = 3.55), from `d`, `w`, `s` and `nr_r` |
| R1 | mid node and LA | TopMetal2 at 0.011 ohm/sq and 3 um thick, over the centreline length of the turns, raised by the skin effect at `fr` (9.5 GHz by default) |
| C1 | LB and LA | underpass overlap, `nr_r` x `w`² across 2.8 um of oxide (only for two turns or more) |
| Cox1, Cox2 | each pin and its substrate node | half the winding area over 11.23 um of oxide, relative permittivity 4.1 |
| Csub, Rsub | each substrate node and the substrate pin | half the winding area over an effective 100 um of silicon at 2 S/m |

`d` is the inner diameter across the flats, as the PCell takes it. The network is symmetric, so the pins can be swapped. An `m` on the instance line is applied by ngspice to every element inside, so `m=2` halves the inductance, as the kit's xschem symbol expects.

The skin effect is taken as current in a layer one skin depth deep on the top and bottom faces of the metal. At 9.5 GHz that depth is 0.94 um, and the series resistance of a 10 um wide single turn with `d` = 149 um rises from 0.580 ohm at DC to 1.162 ohm. These two figures are `spiral::series_r` at 1 Hz and at 9.5 GHz, from `echo 'source lib/spiral.tcl; foreach f {1 9.5e9} {puts [spiral::series_r 10e-6 2.1e-6 149e-6 1 $f]}' | tclsh` at commit b5da831.

## What it leaves out

No field solver or measurement was compared with it here, so you should treat its Q in particular as an estimate. The model leaves out:

- current crowding at the inner turns (proximity effect), which lowers Q further above a few GHz,
- eddy currents in the substrate, which lower L and Q slightly,
- the capacitance between neighbouring turns, apart from the underpass,
- the feed leads from the PCell's pins to the winding, and any wiring from the pins to the rest of the block,
- the spread of metal thickness, oxide thickness and substrate resistivity, so the model does not change with the process corners,
- the temperature coefficient of the metal's resistance, so Q is the same at -40 C and 125 C,
- a patterned ground shield, which the kit's PCell does not draw.

## Checks

The tests in tests/spiral.test compare the model with second calculations. The figures below come from `LAMBDAMATCH_FULL=1 tclsh tests/all.tcl -file spiral.test` at commit 69cfd48.

| check | model | reference | difference | bound |
|---|---|---|---|---|
| Tcl against ngspice Im(Z)/w of the subcircuit, w 10 um, d 149 um, one turn | 367.51 pH | 367.51 pH | 0.0 % | 2 % |
| Tcl against ngspice, w 8 um, d 106 um, two turns | 924.74 pH | 924.84 pH | 0.0 % | 2 % |
| against the PCell's own estimate at its default geometry (w 2 um, s 2.1 um, d 15.48 um, one turn) | 35.15 pH | 33.30 pH | +5.5 % | 15 % |
| against the PCell's estimate at the two-turn default (d 25.84 um) | 215.28 pH | 221.5 pH | -2.8 % | 15 % |
| against a filament sum of the drawn octagons (Neumann's formula), w 8 um, d 106 um, two turns | 924.7 pH | 900.0 pH | +2.7 % | 5 % |
| Q at 9.5 GHz, Tcl against ngspice, w 10 um, d 149 um | 18.60 | 18.60 | 0.0 % | 2 % |

Square coefficients instead of octagonal ones read 17 % high against the PCell's estimate, so the 15 % bound catches that mistake.

## Geometries

`lambdamatch size` picks each spiral from a list of 106 geometries in lib/spiral.tcl, from 35.1 pH to 4.58 nH. Each was drawn alone by the PCell and passed the kit's KLayout DRC deck with tests/cases/spiral_drc.tcl. The ten largest (3 and 4 turns, 2.99 to 4.58 nH) were added so that a 5.8 GHz block sizes. A 4-turn spiral with w 8 um starts at d 125 um, because the PCell silently draws a larger d under its own minimum of about 124 um. A wanted inductance under the smallest entry or over the largest is refused. The test spiral-5.1 draws four entries again, one of them 4 turns, and checks them with the kit's deck, beside one refused geometry that the deck must flag. `size` draws LG at or under its wanted value and L1 and LE at the nearest entry.
