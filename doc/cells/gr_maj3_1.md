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

The two stages keep the cell balanced across corners. An X rise is a maj_n fall through nfets followed by an X rise through a pfet, and an X fall is a maj_n rise through pfets followed by an X fall through an nfet. Each arc therefore has one n stage and one p stage, and the ratio of p to n current, which falls by about three times from tt to ss -40 C (a 0.55 um pfet loses 100 times its current, a 0.42 by 0.25 um nfet 35 times), changes both edges alike. On the schematic the balance is 1.01 at tt and 1.10 at ss, where gr_xor2_1, whose output rise passes two pfets in series, reaches 2.18. On the extracted netlists of 2026-12-20 the figures are 1.05 and 1.24, against 1.17 and 1.45 for gr_xor2_1.

No nfet_01v8_lvt is used. At 0.42 by 0.15 um it gives 47 nA (tt) and 0.54 nA (ss), so at ss it is weaker than the l = 0.25 um nfet_01v8, and the nfets are the stronger side at ss already.

The kit's sky130_fd_sc_hd__maj3_1 is a different form (14 devices, with a series pair for each two of the inputs). The mirror form here has 12 devices and at most two in series on any path.

With every nfet at l = 0.15 um and the pfets as in the cell (sim/size/candidates/gr_maj3_1_l015.spice, in the schematic run of the sizing bench on 2026-12-19), the worst delay is 648 ns at tt and 192 us at ss, 3.4 and 14 times the chosen sizing.

Every device has one finger. Note for layout that the n and p gates of one poly column differ in length (0.25 and 0.15 um).

## Figures at 0.5 V

These come from the netlist that `signoff extract signoff/grapl.toml gr_maj3_1` writes from the layout, with its drawn junction areas and 5.91 fF of wiring capacitance. The kit's sky130_fd_sc_hd__maj3_1 was extracted from the kit's layout the same way. Both ran through the sizing bench on 2026-12-20, on the layout that the generator drew that day, with ngspice 45 and the libs.tech/combined models:

```
.venv/bin/python sim/size/run.py --cells --arcs --jobs 3 --variant \
    maj3_ext=gr_maj3_1:build/extracted/gr_maj3_1.spice \
    kitmaj3_ext=kit_maj3_1:build/extracted/sky130_fd_sc_hd__maj3_1.spice
```

The output carries 10 fF. Each input is a straight ramp from 0 to 100 % in 20 ns at tt and 1 us at ss. Every single-input change is applied once in each direction from each state of the other inputs, which gives 12 arcs that switch X, and each vector is held for 4 us (tt) and 200 us (ss), or 100 us and 20 ms for the kit cell. Delay runs from the input's 50 % to the output's 50 %, and slew from 20 % to 80 %. Energy is 0.5 V times the charge drawn from VPWR over the hold, less the settled leakage over the same time. Leakage is the current from VPWR and VPB at the operating point of each input state, times 0.5 V. The schematic columns come from the run of the same bench on cells/gr_maj3_1.spice (`.venv/bin/python sim/size/run.py --arcs --hand`, 2026-12-19) that the sizing above quotes. A rerun on 2026-12-20 (`--cells gr_xor2_1 gr_maj3_1 --arcs --hand --jobs 3`) gave the same figures.

| figure | extracted, tt | schematic, tt | kit maj3_1 extracted, tt | extracted, ss | schematic, ss | kit maj3_1 extracted, ss |
| --- | --- | --- | --- | --- | --- | --- |
| highest low level | 0.01 mV | 0.01 mV | 0.00 mV | 0.00 mV | 0.00 mV | not meaningful |
| lowest high level | 500.0 mV | 500.0 mV | 500.0 mV | 500.0 mV | 500.0 mV | not meaningful |
| settled within 10 % in the hold | yes | yes | yes | yes | yes | yes |
| worst delay | 291 ns | 192 ns | 5.42 us | 21.8 us | 13.6 us | 16.6 ms |
| worst rise / worst fall delay | 277 / 291 ns | 190 / 192 ns | 3.46 / 5.42 us | 17.6 / 21.8 us | 13.6 / 12.4 us | 7.05 / 16.6 ms |
| rise/fall balance | 1.05 | 1.01 | 1.57 | 1.24 | 1.10 | 2.35 |
| worst slew | 162 ns | 146 ns | 2.93 us | 16.1 us | 14.6 us | 9.10 ms |
| energy per output transition | 2.04 fJ | 1.63 fJ | 2.17 fJ | 2.00 fJ | 1.59 fJ | not meaningful |
| energy per rise / fall | 2.90 / 1.18 fJ | 2.62 / 0.64 fJ | 3.01 / 1.33 fJ | 2.90 / 1.09 fJ | 2.62 / 0.56 fJ | not meaningful |
| leakage, least to largest | 2.28 to 5.91 pW | 2.31 to 5.92 pW | 3.9 to 14.2 fW | 0.2 to 0.6 fW | 15 to 31 fW | not meaningful |

Our cell settles on both rails at both corners. The kit cell, with hvt pull-ups, is 19 times slower at tt and 760 times slower at ss -40 C, where a falling output takes up to 16.6 ms. Its arcs settle within the 20 ms hold, but at ss two of its operating points were found only by ngspice's transient fallback after gmin and source stepping had failed. In states A = 0, B = 1, C = 0 and A = 1, B = 0, C = 1 the operating point puts X at 33 mV with 47 pW flowing, where the transient holds X at its rail. The ss levels, energy and leakage of the kit cell are therefore left out.

The extracted figures differ from the schematic ones by more than 10 % in these places:

- **Delay, +51 % at tt and +60 % at ss.** Both stages slowed. The mirror's output `maj_n` now carries the drain junctions of XN1, XN3, XP1 and XP3 and 0.88 fF of wiring, on top of the inverter's gates, and the stack nodes `n1`, `n2`, `p1` and `p2` carry junctions too. The schematic has none of this, so its mirror stage was fast.
- **Balance at ss, 1.24 against 1.10.** The falls slowed more than the rises. A fall of X is a rise of `maj_n` through two series pfets, which are the weakest devices at ss.
- **Slew, +11 % at tt and +10 % at ss.** X carries the drain junctions of XN6 and XP6 and 0.32 fF of wiring.
- **Energy, +25 % at tt and +26 % at ss.** More capacitance is charged on every edge, most of it on `maj_n`, which switches on every arc.
- **ss leakage, 50 to 75 times lower.** The schematic has no drain and source areas, so the models give each reverse-biased junction a fixed saturation current of about 10 fA. The extracted devices have their drawn areas. The tt leakage is the off pfets' channel current and agrees within 1 %.

Delay of each arc (extracted):

| arc | side inputs | X | tt delay | tt slew | ss delay | ss slew |
| --- | --- | --- | --- | --- | --- | --- |
| A rise | B = 1, C = 0 | rise | 272 ns | 162 ns | 17.4 us | 16.1 us |
| A fall | B = 1, C = 0 | fall | 285 ns | 138 ns | 21.0 us | 5.7 us |
| A rise | B = 0, C = 1 | rise | 267 ns | 160 ns | 17.3 us | 16.1 us |
| A fall | B = 0, C = 1 | fall | 285 ns | 140 ns | 21.6 us | 5.7 us |
| B rise | A = 0, C = 1 | rise | 273 ns | 161 ns | 17.5 us | 16.1 us |
| B fall | A = 1, C = 0 | fall | 291 ns | 138 ns | 21.8 us | 5.6 us |
| C rise | A = 1, B = 0 | rise | 254 ns | 161 ns | 17.0 us | 16.1 us |
| C fall | A = 1, B = 0 | fall | 265 ns | 138 ns | 19.7 us | 5.6 us |
| B rise | A = 1, C = 0 | rise | 277 ns | 162 ns | 17.6 us | 16.1 us |
| C fall | A = 0, B = 1 | fall | 272 ns | 138 ns | 20.1 us | 5.7 us |
| C rise | A = 0, B = 1 | rise | 256 ns | 161 ns | 16.9 us | 16.1 us |
| B fall | A = 0, C = 1 | fall | 289 ns | 140 ns | 21.8 us | 5.7 us |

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

The Liberty files lib/grapl__tt_025C_0v50.lib and lib/grapl__ss_n40C_0v50.lib come from `make char libs views` on 2026-12-20, on the same extracted netlist (doc/characterisation.md). Their slew index follows the cell's speed: 42.5 to 680 ns at tt and 4.25 to 68 us at ss. The loads are 2.5 to 40 fF at both corners. The figures below are at the middle slew (170 ns and 17 us) and 10 fF, so they are slower than the bench above, which drives with a 20 ns or 1 us ramp. They were read from the committed files on 2026-12-20 with grapl.liberty: the worst delay, mean internal energy and largest leakage by `liberty.summary(liberty.read(path))`, and the other rows from the tables and pin groups that `liberty.read` returns. signoff's arcs check simulates every table again, and in `signoff run signoff/grapl.toml` on 2026-12-20, on these layouts and Liberty files, every arcs item of gr_maj3_1 passed at both corners.

| figure | tt | ss |
| --- | --- | --- |
| worst delay | 387 ns (B to X rise) | 32.4 us (B to X fall) |
| largest delay in the tables (680 ns or 68 us slew, 40 fF) | 1.02 us | 94.5 us |
| mean internal energy per output transition | 0.77 fJ | 0.74 fJ |
| leakage, mean and largest state | 3.87 and 5.91 pW | 0.40 and 0.58 fW |
| pin capacitance A, rise / fall | 2.94 / 2.93 fF | 2.82 / 2.75 fF |
| pin capacitance B, rise / fall | 2.97 / 2.95 fF | 2.80 / 2.78 fF |
| pin capacitance C, rise / fall | 1.28 / 1.27 fF | 1.21 / 1.18 fF |

The pin capacitances are from the Liberty of `make char libs views` on 2026-12-20 after the compaction model took the npc margin (design review, row B18). That build drew A's left gate contact with its li1 pad along the 0.93 um track instead of across it, a layout of the same width, and the pin capacitances of A and B moved by up to 0.01 fF. The worst delay, energy and leakage rows read the same from the new files to the digits given. The bench figures and the wiring capacitance above come from the layout before that change and were not run again.

Internal energy leaves out the C V² that the supply spends on the load on an output rise, which is why it is smaller than the bench's energy per transition. A and B each drive four gates and carry about the same wiring in the extracted netlist (1.12 and 1.18 fF), so their capacitances agree. C drives two gates and 0.37 fF of wiring.

Four kinds of Liberty figure were compared with a hand figure or a second simulation on this cell, by `.venv/bin/python sim/size/char_hand.py gr_maj3_1 --results build/char --out build/size/hand` on 2026-12-20 (the same comparisons run on the schematic in tests/test_char_hand.py). Each ratio is the characterised figure over the check.

| figure | check | tt | ss |
| --- | --- | --- | --- |
| growth of delay from 20 to 40 fF, X rise / fall | C dV / I(V) from DC runs of XP6 and XN6 | 0.994 / 1.001 | 0.993 / 1.008 |
| pin capacitance of A, rise / fall | gate charge of the devices on A plus the wiring capacitors that touch A | 1.025 / 1.024 | 1.036 / 1.009 |
| leakage in state A = 0, B = 1, C = 1 | sum of every device's current at its own bias, at gmin 1e-21 | 0.900 | 0.895 |
| internal energy, rise / fall | the supply current written out and integrated in Python | 0.998 / 0.998 | 0.994 / 0.998 |

At ngspice's default gmin of 1e-12 the same leakage state would read 1.25 pW at ss, 2,400 times the devices' 0.52 fW.

## Checks on the schematic figures

Every arc of this cell passes through two stages, so no single device sets a delay that a hand figure could check. The bench and its measurements are the ones used for gr_xor2_1, whose single-stage arcs, slews, energy and one leakage state agree with hand figures to within 26 % at both corners in the same run (see its datasheet). Here the rising arcs draw 2.62 fJ from VPWR at both corners, against the 2.50 fJ that charging 10 fF to 0.5 V takes. A rerun with the time step a quarter as long (`--cells gr_xor2_1 gr_maj3_1 --refine 4`, same date) moved the worst delays by under 1 %.

## Layout

The layout is generated by `python -m grapl.build` from cells/gr_maj3_1.spice, which `make cells` runs into build/. The figures below were read on 2026-12-20 from the build that followed the generator change of that day (its LEF, its GDS and build/solve/gr_maj3_1.json), and from `signoff run signoff/grapl.toml` on the same build. The kit cell's wiring is the capacitance in the netlist that `signoff extract signoff/grapl.toml sky130_fd_sc_hd__maj3_1` wrote on 2026-12-20.

| figure | gr_maj3_1 | kit maj3_1 |
| --- | --- | --- |
| size | 5.06 x 2.72 um (11 sites) | 3.68 x 2.72 um (8 sites) |
| area | 13.76 um² | 10.01 um² |
| wiring capacitance, extracted (C only) | 5.91 fF | 5.07 fF |

The cell is 1.38 times the kit cell's area.

Every signal pin is on li1, and its label sits on the li1 routing grid. The rails are the full-width met1 VGND and VPWR of the row template. The gate columns are at x = 0.795 (`maj_n`, the output inverter), 1.61 (B), 2.115 (A), 2.99 (C), 3.685 (A) and 4.215 um (B).

| pin | label at (x, y) um | shape |
| --- | --- | --- |
| A | 2.07, 0.51 | two li1 gate contacts, x 1.95 to 2.28 (y 0.425 to 1.015) and x 3.52 to 3.85 (y 0.845 to 1.015), joined by met1 |
| B | 1.61, 0.85 | two li1 gate contacts, x 1.445 to 1.775 (y 0.765 to 1.355) and x 4.05 to 4.38 (y 1.185 to 1.355), joined by met1 |
| C | 2.99, 0.51 | li1 gate contact, x 2.905 to 3.075, y 0.425 to 1.095 |
| X | 0.23, 0.51 | output strap, x 0.13 to 0.46, y 0.255 to 2.295 |

Three nets run on met1, and the LEF lists each of them, with its li1-to-met1 pads, as OBS. A and B are each split in two on li1 and joined only on met1, so a router may reach either part of the pin. The kit's maj3_1 has no met1 but its rails, so a router sees less free met1 over this cell than over the kit cell. The nets were named by tracing the GDS's connectivity in KLayout to the schematic's devices. `maj_n` and `p2` stay on li1.

| net | met1 run | y (um) | x (um) |
| --- | --- | --- | --- |
| A | over the channel on the 0.93 um track, joining its two gate contacts | 0.86 to 1.00 | 2.03 to 3.77 |
| B | over the channel on the 1.27 um track, joining its two gate contacts | 1.20 to 1.34 | 1.525 to 4.30 |
| n2 | over the n row, joining its two straps | 0.44 to 0.58 | 3.335 to 4.565 |

The generator drew its first placement, the optimum that CP-SAT found and z3 confirmed, because it routed. The solve file records one placement round and no routing nogood. The counts are from build/solve/gr_maj3_1.json.

| model | solves | infeasible | z3 calls | z3 rlimit | CP-SAT conflicts | CP-SAT branches |
| --- | --- | --- | --- | --- | --- | --- |
| place | 1 | 0 | 2 | 60,064 | 50 | 1,851 |
| route | 1 | 0 | 2 | 269,934 | 185 | 1,457 |
| compact | 2 | 0 | 4 | 302,931 | 16 | 292 |

In that signoff run every drawn check passed for gr_maj3_1:

| check | result |
| --- | --- |
| drc | no violation (density and antenna rules not run) |
| lvs | 12 devices and 8 ports match, port order as the LEF's pins |
| pex | 5.91 fF of wiring (wire resistance is not extracted in this configuration) |
| lef | size 5.06 by 2.72 um, 8 pins, no metal outside a PIN or OBS |
| original | differs from all 1170 kit cells |
| abutment | no violation on 84 side-by-side junctions in 13 rows, over the library's built cells |

The run's verdict was SIGNOFF OPEN. Every item that failed is on the pending list, and none of them belongs to gr_maj3_1: they are the cells not built yet, the block that is not routed yet, and a fault check whose row starts with 'tool:'.
