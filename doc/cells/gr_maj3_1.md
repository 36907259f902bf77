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

The two stages keep the cell balanced across corners. An X rise is a maj_n fall through nfets followed by an X rise through a pfet, and an X fall is a maj_n rise through pfets followed by an X fall through an nfet. Each arc therefore has one n stage and one p stage, and the ratio of p to n current, which falls by about three times from tt to ss -40 C (a 0.55 um pfet loses 100 times its current, a 0.42 by 0.25 um nfet 35 times), changes both edges alike. On the schematic the balance is 1.01 at tt and 1.10 at ss, where gr_xor2_1, whose output rise passes two pfets in series, reaches 2.18. On the extracted netlists the figures are 1.05 and 1.25, against 1.15 and 1.58 for gr_xor2_1.

No nfet_01v8_lvt is used. At 0.42 by 0.15 um it gives 47 nA (tt) and 0.54 nA (ss), so at ss it is weaker than the l = 0.25 um nfet_01v8, and the nfets are the stronger side at ss already.

The kit's sky130_fd_sc_hd__maj3_1 is a different form (14 devices, with a series pair for each two of the inputs). The mirror form here has 12 devices and at most two in series on any path.

With every nfet at l = 0.15 um and the pfets as in the cell (sim/size/candidates/gr_maj3_1_l015.spice, in the schematic run of the sizing bench on 2026-12-19), the worst delay is 648 ns at tt and 192 us at ss, 3.4 and 14 times the chosen sizing.

Every device has one finger. Note for layout that the n and p gates of one poly column differ in length (0.25 and 0.15 um).

## Figures at 0.5 V

The generator change of 2026-12-20 redrew this cell 5.06 um wide (11 sites). The extracted figures, the Liberty section and the layout figures of this datasheet come from the earlier layout of 2026-12-19 and were not run again on the new one. The committed Liberty files hold the new layout's figures.

These come from the netlist that `signoff extract signoff/grapl.toml gr_maj3_1` writes from the layout, with its drawn junction areas and 6.23 fF of wiring capacitance. The kit's sky130_fd_sc_hd__maj3_1 was extracted from the kit's layout the same way. Both ran through the sizing bench on 2026-12-19 with ngspice 45 and the libs.tech/combined models:

```
.venv/bin/python sim/size/run.py --cells --arcs --variant \
    maj3_ext=gr_maj3_1:build/extracted/gr_maj3_1.spice \
    kitmaj3_ext=kit_maj3_1:build/extracted/sky130_fd_sc_hd__maj3_1.spice
```

The output carries 10 fF. Each input is a straight ramp from 0 to 100 % in 20 ns at tt and 1 us at ss. Every single-input change is applied once in each direction from each state of the other inputs, which gives 12 arcs that switch X, and each vector is held for 4 us (tt) and 200 us (ss), or 100 us and 20 ms for the kit cell. Delay runs from the input's 50 % to the output's 50 %, and slew from 20 % to 80 %. Energy is 0.5 V times the charge drawn from VPWR over the hold, less the settled leakage over the same time. Leakage is the current from VPWR and VPB at the operating point of each input state, times 0.5 V. The schematic columns come from the run of the same bench on cells/gr_maj3_1.spice (`.venv/bin/python sim/size/run.py --arcs --hand`, 2026-12-19) that the sizing above quotes.

| figure | extracted, tt | schematic, tt | kit maj3_1 extracted, tt | extracted, ss | schematic, ss | kit maj3_1 extracted, ss |
| --- | --- | --- | --- | --- | --- | --- |
| highest low level | 0.01 mV | 0.01 mV | 0.00 mV | 0.00 mV | 0.00 mV | not meaningful |
| lowest high level | 500.0 mV | 500.0 mV | 500.0 mV | 500.0 mV | 500.0 mV | not meaningful |
| settled within 10 % in the hold | yes | yes | yes | yes | yes | yes |
| worst delay | 304 ns | 192 ns | 5.42 us | 22.8 us | 13.6 us | 16.6 ms |
| worst rise / worst fall delay | 290 / 304 ns | 190 / 192 ns | 3.46 / 5.42 us | 18.2 / 22.8 us | 13.6 / 12.4 us | 7.05 / 16.6 ms |
| rise/fall balance | 1.05 | 1.01 | 1.57 | 1.25 | 1.10 | 2.35 |
| worst slew | 165 ns | 146 ns | 2.93 us | 16.5 us | 14.6 us | 9.10 ms |
| energy per output transition | 2.10 fJ | 1.63 fJ | 2.17 fJ | 2.05 fJ | 1.59 fJ | not meaningful |
| energy per rise / fall | 2.96 / 1.24 fJ | 2.62 / 0.64 fJ | 3.01 / 1.33 fJ | 2.96 / 1.14 fJ | 2.62 / 0.56 fJ | not meaningful |
| leakage, least to largest | 2.28 to 5.91 pW | 2.31 to 5.92 pW | 3.9 to 14.2 fW | 0.2 to 0.6 fW | 15 to 31 fW | not meaningful |

Our cell settles on both rails at both corners. The kit cell, with hvt pull-ups, is 18 times slower at tt and 730 times slower at ss -40 C, where a falling output takes up to 16.6 ms. Its arcs settle within the 20 ms hold, but its operating points at ss were found only by ngspice's transient fallback after gmin and source stepping had failed. In states A = 0, B = 1, C = 0 and A = 1, B = 0, C = 1 that fallback put X at 33 mV with 47 pW flowing, where the transient holds X at its rail. The ss levels, energy and leakage of the kit cell are therefore left out.

The extracted figures differ from the schematic ones by more than 10 % in these places:

- **Delay, +58 % at tt and +68 % at ss.** Both stages slowed. The mirror's output `maj_n` now carries the drain junctions of XN1, XN3, XP1 and XP3 and 1.0 fF of wiring, on top of the inverter's gates, and the stack nodes `n1`, `n2`, `p1` and `p2` carry junctions too. The schematic has none of this, so its mirror stage was fast.
- **Balance at ss, 1.25 against 1.10.** The falls slowed more than the rises. A fall of X is a rise of `maj_n` through two series pfets, which are the weakest devices at ss.
- **Slew, +13 % at both corners.** X carries the drain junctions of XN6 and XP6 and 0.25 fF of wiring.
- **Energy, +29 %.** More capacitance is charged on every edge, most of it on `maj_n`, which switches on every arc.
- **ss leakage, about 50 times lower.** The schematic has no drain and source areas, so the models give each reverse-biased junction a fixed saturation current of about 10 fA. The extracted devices have their drawn areas. The tt leakage is the off pfets' channel current and agrees within 2 %.

Delay of each arc (extracted):

| arc | side inputs | X | tt delay | tt slew | ss delay | ss slew |
| --- | --- | --- | --- | --- | --- | --- |
| A rise | B = 1, C = 0 | rise | 290 ns | 165 ns | 18.2 us | 16.5 us |
| A fall | B = 1, C = 0 | fall | 304 ns | 140 ns | 22.8 us | 5.8 us |
| A rise | B = 0, C = 1 | rise | 276 ns | 164 ns | 17.9 us | 16.4 us |
| A fall | B = 0, C = 1 | fall | 296 ns | 141 ns | 22.7 us | 5.7 us |
| B rise | A = 0, C = 1 | rise | 277 ns | 164 ns | 17.8 us | 16.4 us |
| B fall | A = 1, C = 0 | fall | 299 ns | 141 ns | 22.4 us | 5.7 us |
| C rise | A = 1, B = 0 | rise | 262 ns | 164 ns | 17.4 us | 16.4 us |
| C fall | A = 1, B = 0 | fall | 276 ns | 141 ns | 20.7 us | 5.7 us |
| B rise | A = 1, C = 0 | rise | 283 ns | 165 ns | 17.9 us | 16.5 us |
| C fall | A = 0, B = 1 | fall | 287 ns | 141 ns | 21.3 us | 5.9 us |
| C rise | A = 0, B = 1 | rise | 265 ns | 164 ns | 17.4 us | 16.4 us |
| B fall | A = 0, C = 1 | fall | 293 ns | 141 ns | 22.1 us | 5.7 us |

Leakage in each input state (extracted):

| A | B | C | tt | ss |
| --- | --- | --- | --- | --- |
| 0 | 0 | 0 | 2.98 pW | 0.3 fW |
| 1 | 0 | 0 | 3.02 pW | 0.3 fW |
| 0 | 1 | 0 | 3.02 pW | 0.3 fW |
| 1 | 1 | 0 | 5.43 pW | 0.5 fW |
| 0 | 0 | 1 | 3.03 pW | 0.4 fW |
| 1 | 0 | 1 | 5.91 pW | 0.6 fW |
| 0 | 1 | 1 | 5.32 pW | 0.5 fW |
| 1 | 1 | 1 | 2.28 pW | 0.2 fW |

## Liberty

The Liberty files lib/grapl__tt_025C_0v50.lib and lib/grapl__ss_n40C_0v50.lib come from `make char libs` on 2026-12-19, on the same extracted netlist (doc/characterisation.md). Their slew index follows the cell's speed: 42.5 to 680 ns at tt and 4.25 to 68 us at ss. The loads are 2.5 to 40 fF at both corners. The figures below are at the middle slew (170 ns and 17 us) and 10 fF, so they are slower than the bench above, which drives with a 20 ns or 1 us ramp. signoff's arcs check simulates every table again, and in `signoff run signoff/grapl.toml` on 2026-12-19 every arc, capacitance, energy and leakage item of gr_maj3_1 passed at both corners.

| figure | tt | ss |
| --- | --- | --- |
| worst delay | 395 ns (B to X rise) | 33.3 us (A to X fall) |
| largest delay in the tables (680 ns or 68 us slew, 40 fF) | 1.03 us | 95.1 us |
| mean internal energy per output transition | 0.83 fJ | 0.80 fJ |
| leakage, mean and largest state | 3.87 and 5.91 pW | 0.40 and 0.58 fW |
| pin capacitance A, rise / fall | 2.93 / 2.93 fF | 2.81 / 2.75 fF |
| pin capacitance B, rise / fall | 2.27 / 2.24 fF | 2.12 / 2.09 fF |
| pin capacitance C, rise / fall | 1.33 / 1.31 fF | 1.25 / 1.22 fF |

Internal energy leaves out the C V² that the supply spends on the load on an output rise, which is why it is smaller than the bench's energy per transition.

Four kinds of Liberty figure were compared with a hand figure or a second simulation on this cell, by `.venv/bin/python sim/size/char_hand.py gr_maj3_1 --results build/char` on 2026-12-19 (the same comparisons run on the schematic in tests/test_char_hand.py). Each ratio is the characterised figure over the check.

| figure | check | tt | ss |
| --- | --- | --- | --- |
| growth of delay from 20 to 40 fF, X rise / fall | C dV / I(V) from DC runs of XP6 and XN6 | 1.001 / 1.004 | 0.999 / 1.010 |
| pin capacitance of A, rise / fall | gate charge of the devices on A plus the wiring capacitors that touch A | 1.061 / 1.064 | 1.074 / 1.051 |
| leakage in state A = 0, B = 1, C = 1 | sum of every device's current at its own bias, at gmin 1e-21 | 0.900 | 0.901 |
| internal energy, rise / fall | the supply current written out and integrated in Python | 0.988 / 0.997 | 0.976 / 0.997 |

At ngspice's default gmin of 1e-12 the same leakage state would read 1.25 pW at ss, 2,400 times the devices' 0.52 fW.

## Checks on the schematic figures

Every arc of this cell passes through two stages, so no single device sets a delay that a hand figure could check. The bench and its measurements are the ones used for gr_xor2_1, whose single-stage arcs, slews, energy and one leakage state agree with hand figures to within 26 % at both corners in the same run (see its datasheet). Here the rising arcs draw 2.62 fJ from VPWR at both corners, against the 2.50 fJ that charging 10 fF to 0.5 V takes. A rerun with the time step a quarter as long (`--cells gr_xor2_1 gr_maj3_1 --refine 4`, same date) moved the worst delays by under 1 %.

## Layout

The generator change of 2026-12-20 redrew this cell 5.06 um wide (11 sites). The extracted figures, the Liberty section and the layout figures of this datasheet come from the earlier layout of 2026-12-19 and were not run again on the new one. The committed Liberty files hold the new layout's figures.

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
