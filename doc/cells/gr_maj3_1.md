# gr_maj3_1

gr_maj3_1 is a three-input majority gate for the 0.5 V rail, the carry function of a full adder. A mirror stage of 10 devices makes the inverted majority on the internal net `maj_n`, and an inverter restores it, so X = A·B + B·C + C·A with 12 devices. The pull-down and pull-up of the mirror have the same series-parallel shape: an A-B series leg beside a leg of A and B in parallel, in series with C. Every nfet has l = 0.25 um and every pull-up is a pfet_01v8.

## Function

| A | B | C | X |
| --- | --- | --- | --- |
| 0 | 0 | 0 | 0 |
| 1 | 0 | 0 | 0 |
| 0 | 1 | 0 | 0 |
| 1 | 1 | 0 | 1 |
| 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 1 |
| 0 | 1 | 1 | 1 |
| 1 | 1 | 1 | 1 |

## Pins

| pin | direction | use |
| --- | --- | --- |
| A | input | data |
| B | input | data |
| C | input | data |
| X | output | majority of A, B and C |
| VPWR | power | 0.5 V supply |
| VGND | ground | 0 V |
| VPB | n-well | joined to VPWR by the row's taps |
| VNB | substrate | joined to VGND by the row's taps |

## Schematic

The schematic is cells/gr_maj3_1.spice, and it is the LVS reference. Internal nets are `maj_n` (the mirror output), `n1` and `n2` (inside the pull-down legs) and `p1` and `p2` (inside the pull-up legs).

| device | type | D G S | W (um) | L (um) | nf | reason at 0.5 V |
| --- | --- | --- | --- | --- | --- | --- |
| XN1 | nfet_01v8 | maj_n A n1 | 0.42 | 0.25 | 1 | At 0.42 um an l = 0.25 um nfet carries 31 nA (tt) and 0.90 nA (ss), where l = 0.15 um gives 6.8 nA and 0.023 nA. The mirror pull-down drives only the two gates of the output inverter |
| XN2 | nfet_01v8 | n1 B VGND | 0.42 | 0.25 | 1 | As XN1 |
| XN3 | nfet_01v8 | maj_n C n2 | 0.42 | 0.25 | 1 | As XN1 |
| XN4 | nfet_01v8 | n2 A VGND | 0.42 | 0.25 | 1 | As XN1 |
| XN5 | nfet_01v8 | n2 B VGND | 0.42 | 0.25 | 1 | As XN1 |
| XP1 | pfet_01v8 | maj_n A p1 | 0.55 | 0.15 | 1 | The maj_n rise through two pfets starts every X fall. It drives only the inverter's gates, and the worst X fall stays within 10 % of the worst X rise at both corners. At ss the pfet gives 0.30 nA at 0.55 um, 0.16 nA at 0.42 um and 0.36 nA at 0.65 um, and 0.55 um is the widest p that the row template allows |
| XP2 | pfet_01v8 | p1 B VPWR | 0.55 | 0.15 | 1 | As XP1 |
| XP3 | pfet_01v8 | maj_n C p2 | 0.55 | 0.15 | 1 | As XP1 |
| XP4 | pfet_01v8 | p2 A VPWR | 0.55 | 0.15 | 1 | As XP1 |
| XP5 | pfet_01v8 | p2 B VPWR | 0.55 | 0.15 | 1 | As XP1 |
| XN6 | nfet_01v8 | X maj_n VGND | 0.42 | 0.25 | 1 | Output pull-down into the 10 fF load. At the row's n width the worst rise and fall delays are within 10 % at both corners |
| XP6 | pfet_01v8 | X maj_n VPWR | 0.55 | 0.15 | 1 | Output pull-up into the 10 fF load, a single device in every X rise, which is the worst arc at ss. Sized as the mirror pfets. A longer pfet loses current (9.4 nA at l = 0.18 um against 29.9 nA at 0.15 um, tt, w = 0.55 um) |

The device currents are at |Vgs| = |Vds| = 0.5 V from `.venv/bin/python sim/size/run.py --devices` (2026-12-19).

The widths come from the row template (Cell generator, section Row template). It draws one n width and one p width per cell, and the p diffusion must end at 2.16 um, below the full-width hvtp band that abutment with the kit's cells needs. With 0.42 um nfets, 0.55 um is the widest p that still leaves two channel tracks for gate contacts, so every pfet is 0.55 um.

The two stages keep the cell balanced across corners. An X rise is a maj_n fall through nfets followed by an X rise through a pfet, and an X fall is a maj_n rise through pfets followed by an X fall through an nfet. Each arc therefore has one n stage and one p stage, and the ratio of p to n current, which falls by about three times from tt to ss -40 C (a 0.55 um pfet loses 100 times its current, a 0.42 by 0.25 um nfet 35 times), changes both edges alike. The balance is 1.01 at tt and 1.10 at ss, where gr_xor2_1, whose output rise passes two pfets in series, reaches 2.18.

No nfet_01v8_lvt is used. At 0.42 by 0.15 um it gives 47 nA (tt) and 0.54 nA (ss), so at ss it is weaker than the l = 0.25 um nfet_01v8, and the nfets are the stronger side at ss already.

The kit's sky130_fd_sc_hd__maj3_1 is a different form (14 devices, with a series pair for each two of the inputs). The mirror form here has 12 devices and at most two in series on any path.

Every device has one finger. Note for layout that the n and p gates of one poly column differ in length (0.25 and 0.15 um).

## Figures at 0.5 V

These come from `.venv/bin/python sim/size/run.py --arcs --hand`, run on 2026-12-19 with ngspice 45 on the schematic, beside the kit's sky130_fd_sc_hd__maj3_1 schematic read from the PDK. The models are libs.tech/combined. The output carries 10 fF. Each input is a straight ramp from 0 to 100 % in 20 ns at tt and 1 us at ss. Every single-input change is applied once in each direction from each state of the other inputs, which gives 12 arcs that switch X, and each vector is held for 4 us (tt) and 200 us (ss), or 100 us and 20 ms for the kit cell. Delay runs from the input's 50 % to the output's 50 %, and slew from 20 % to 80 %. Energy is 0.5 V times the charge drawn from VPWR over the hold, less the settled leakage over the same time. Leakage is the current from VPWR and VPB at the operating point of each input state, times 0.5 V.

| figure | gr_maj3_1, tt | kit maj3_1, tt | gr_maj3_1, ss | kit maj3_1, ss |
| --- | --- | --- | --- | --- |
| highest low level | 0.01 mV | 0.00 mV | 0.00 mV | 0.00 mV |
| lowest high level | 500.0 mV | 500.0 mV | 500.0 mV | 499.2 mV |
| settled within 10 % in the hold | yes | yes | yes | yes |
| worst delay | 192 ns | 3.15 us | 13.6 us | 11.2 ms |
| worst rise / worst fall delay | 190 / 192 ns | 2.64 / 3.15 us | 13.6 / 12.4 us | 6.20 / 11.2 ms |
| rise/fall balance | 1.01 | 1.19 | 1.10 | 1.80 |
| worst slew | 146 ns | 2.65 us | 14.6 us | 8.35 ms |
| energy per output transition | 1.63 fJ | 1.74 fJ | 1.59 fJ | 1.53 fJ |
| energy per rise / fall | 2.62 / 0.64 fJ | 2.72 / 0.76 fJ | 2.62 / 0.56 fJ | 2.63 / 0.42 fJ |
| leakage, least to largest | 2.31 to 5.92 pW | 28 to 53 fW | 15 to 31 fW | 20 to 40 fW |

Both cells settle within 10 % of the rails in every input state at both corners. The kit cell, with hvt pull-ups, is 16 times slower at tt and about 800 times slower at ss -40 C.

With every nfet at l = 0.15 um and the pfets as in the cell (sim/size/candidates/gr_maj3_1_l015.spice, same run), the worst delay is 648 ns at tt and 192 us at ss, 3.4 and 14 times the chosen sizing.

Delay of each arc:

| arc | side inputs | X | tt delay | tt slew | ss delay | ss slew |
| --- | --- | --- | --- | --- | --- | --- |
| A rise | B = 1, C = 0 | rise | 189 ns | 146 ns | 13.5 us | 14.6 us |
| A fall | B = 1, C = 0 | fall | 190 ns | 123 ns | 12.0 us | 4.8 us |
| A rise | B = 0, C = 1 | rise | 188 ns | 145 ns | 13.6 us | 14.6 us |
| A fall | B = 0, C = 1 | fall | 192 ns | 125 ns | 12.4 us | 4.8 us |
| B rise | A = 0, C = 1 | rise | 189 ns | 145 ns | 13.5 us | 14.6 us |
| B fall | A = 1, C = 0 | fall | 192 ns | 124 ns | 12.3 us | 4.8 us |
| C rise | A = 1, B = 0 | rise | 183 ns | 145 ns | 13.4 us | 14.6 us |
| C fall | A = 1, B = 0 | fall | 183 ns | 124 ns | 11.7 us | 4.8 us |
| B rise | A = 1, C = 0 | rise | 190 ns | 146 ns | 13.5 us | 14.6 us |
| C fall | A = 0, B = 1 | fall | 187 ns | 123 ns | 11.9 us | 4.8 us |
| C rise | A = 0, B = 1 | rise | 183 ns | 145 ns | 13.4 us | 14.6 us |
| B fall | A = 0, C = 1 | fall | 192 ns | 125 ns | 12.3 us | 4.8 us |

Leakage in each input state:

| A | B | C | tt | ss |
| --- | --- | --- | --- | --- |
| 0 | 0 | 0 | 3.00 pW | 15 fW |
| 1 | 0 | 0 | 3.04 pW | 25 fW |
| 0 | 1 | 0 | 3.03 pW | 15 fW |
| 1 | 1 | 0 | 5.46 pW | 31 fW |
| 0 | 0 | 1 | 3.06 pW | 30 fW |
| 1 | 0 | 1 | 5.92 pW | 16 fW |
| 0 | 1 | 1 | 5.34 pW | 25 fW |
| 1 | 1 | 1 | 2.31 pW | 16 fW |

At tt the leakage is the channel current of the off pfets. At ss -40 C it is set by the junction current that the models give a device with no drain and source area (BSIM4 uses a fixed saturation current of 1e-14 A when the area and perimeter are zero), about 10 fA per reverse-biased junction, in this cell and in the kit schematic alike. The extracted netlist will replace it with the drawn areas, and will add the diffusion capacitance that the schematic lacks.

## Checks on the figures

Every arc of this cell passes through two stages, so no single device sets a delay that a hand figure could check. The bench and its measurements are the ones used for gr_xor2_1, whose single-stage arcs, slews, energy and one leakage state agree with hand figures to within 26 % at both corners in the same run (see its datasheet). Here the rising arcs draw 2.62 fJ from VPWR at both corners, against the 2.50 fJ that charging 10 fF to 0.5 V takes. A rerun with the time step a quarter as long (`--cells gr_xor2_1 gr_maj3_1 --refine 4`, same date) moved the worst delays by under 1 %.

## Layout

The layout is generated by `python -m grapl.build` from cells/gr_maj3_1.spice, which `make cells` runs into build/. The figures below come from `make cells` and `signoff run signoff/grapl.toml --only drc,lvs,pex,lef,original,abutment`, both run on 2026-12-19.

| figure | gr_maj3_1 | kit maj3_1 |
| --- | --- | --- |
| size | 5.52 x 2.72 um (12 sites) | 3.68 x 2.72 um (8 sites) |
| area | 15.01 um² | 10.01 um² |
| wiring capacitance, extracted (C only) | 6.23 fF | not extracted here |

The cell is 1.50 times the kit cell's area.

Every signal pin is on li1, and its label sits on the li1 routing grid. The rails are the full-width met1 VGND and VPWR of the row template.

| pin | label at (x, y) um | shape |
| --- | --- | --- |
| A | 2.07, 1.27 | gate bar, x 1.985 to 2.155, y 1.105 to 1.615 |
| B | 0.69, 1.27 | gate bar, x 0.605 to 0.775, y 1.105 to 1.615, and a li1 trunk on the 1.27 um track to a second gate pad at x 1.055 to 1.385 |
| C | 2.99, 1.27 | gate bar, x 2.905 to 3.075, y 0.765 to 1.355 |
| X | 4.83, 0.93 | output strap, x 4.745 to 4.915, y 0.255 to 2.2 |

Four nets run on met1, and the LEF lists each of them, with its li1-to-met1 pads, as OBS. The kit's maj3_1 keeps its met1 to the rails, so a router sees less free met1 over this cell than over the kit cell.

| net | met1 run | y (um) | x (um) |
| --- | --- | --- | --- |
| n2 | over the n row, joining its straps | 0.425 to 0.565 | 0.195 to 3.34 |
| p2 | over the p row, joining its straps | 1.965 to 2.105 | 0.195 to 3.34 |
| maj_n | over the channel on the 0.93 um track | 0.86 to 1.00 | 2.445 to 4.135 |
| A | over the channel on the 1.27 um track, joining its two gate contacts | 1.20 to 1.34 | 1.985 to 3.605 |

The generator tried 6 placements. Two of them could not be routed in the channel (both solvers proved it), and the other four were routed and compacted. The generator keeps the narrowest of those (the first on a tie), and it drew the third placement tried. The solver counts are summed over every placement tried, from build/solve/gr_maj3_1.json. The route counts include what the proofs of the two infeasible routings used.

| model | solves | infeasible | z3 calls | z3 rlimit | CP-SAT conflicts | CP-SAT branches |
| --- | --- | --- | --- | --- | --- | --- |
| place | 6 | 0 | 33 | 786,113 | 1,214 | 14,164 |
| route | 4 | 2 | 42 | 109,962 | 0 | 0 |
| compact | 4 | 0 | 160 | 874,767 | 0 | 0 |

In that signoff run every drawn check passed for gr_maj3_1:

| check | result |
| --- | --- |
| drc | no violation (density and antenna rules not run) |
| lvs | 12 devices and 8 ports match, port order as the LEF's pins |
| pex | 6.227 fF of wiring (wire resistance is not extracted in this configuration) |
| lef | size 5.52 by 2.72 um, 8 pins, no metal outside a PIN or OBS |
| original | differs from all 1170 kit cells |
| abutment | no violation on 34 side-by-side junctions in 10 rows, over the library's built cells |

The run's verdict was SIGNOFF PARTIAL, because `--only` leaves checks out, and each of these checks is still open on the pending rows of the cells not built yet.
