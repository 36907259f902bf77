# gr_xor2_1

gr_xor2_1 is a two-input exclusive OR for the 0.5 V rail. It is static CMOS with 10 devices. A NOR2 of the inputs drives an AOI21 whose AND leg takes A and B, so the output is X = !(A·B + !(A + B)) = A ^ B. This is the topology of the kit's sky130_fd_sc_hd__xor2_1, resized for subthreshold operation: every nfet has l = 0.25 um, and every pull-up is a pfet_01v8 rather than the kit's pfet_01v8_hvt.

## Function

| A | B | X |
| --- | --- | --- |
| 0 | 0 | 0 |
| 0 | 1 | 1 |
| 1 | 0 | 1 |
| 1 | 1 | 0 |

## Pins

| pin | direction | use |
| --- | --- | --- |
| A | input | data |
| B | input | data |
| X | output | A ^ B |
| VPWR | power | 0.5 V supply |
| VGND | ground | 0 V |
| VPB | n-well | joined to VPWR by the row's taps |
| VNB | substrate | joined to VGND by the row's taps |

## Schematic

The schematic is cells/gr_xor2_1.spice, and it is the LVS reference. Internal nets are `nor` (the NOR2 output), `p1` (inside the NOR2 pull-up stack), `p2` (the AOI21 pull-up node) and `n1` (inside the A-B stack).

| device | type | D G S | W (um) | L (um) | nf | reason at 0.5 V |
| --- | --- | --- | --- | --- | --- | --- |
| XN1 | nfet_01v8 | nor A VGND | 0.42 | 0.25 | 1 | At 0.42 um an l = 0.25 um nfet carries 31 nA (tt) and 0.90 nA (ss), where l = 0.15 um gives 6.8 nA and 0.023 nA |
| XN2 | nfet_01v8 | nor B VGND | 0.42 | 0.25 | 1 | As XN1 |
| XP1 | pfet_01v8 | p1 A VPWR | 0.55 | 0.15 | 1 | The NOR pull-up loads only the gates of XN3 and XP5. Its arcs (X fall with the other input low) take 167 to 175 ns at tt and 10.3 to 10.8 us at ss, under the worst rise at both corners. It has the cell's one p width, as the row template draws |
| XP2 | pfet_01v8 | nor B p1 | 0.55 | 0.15 | 1 | As XP1 |
| XN3 | nfet_01v8 | X nor VGND | 0.42 | 0.25 | 1 | Single device to the 10 fF load. The falls it ends take under half the worst rise at ss, so it keeps the cell's one n width |
| XN4 | nfet_01v8 | X B n1 | 0.42 | 0.25 | 1 | The A-B stack pulls X down in 222 ns (tt) and 8.3 us (ss), inside the worst rise |
| XN5 | nfet_01v8 | n1 A VGND | 0.42 | 0.25 | 1 | As XN4 |
| XP3 | pfet_01v8 | p2 A VPWR | 0.55 | 0.15 | 1 | The output pull-up sets the worst arc at both corners. At ss a pfet gives 0.30 nA at 0.55 um, 0.16 nA at 0.42 um, 0.36 nA at 0.65 um and 0.41 nA at 1.0 um, and 0.55 um is the widest p that the row template allows |
| XP4 | pfet_01v8 | p2 B VPWR | 0.55 | 0.15 | 1 | As XP3 |
| XP5 | pfet_01v8 | X nor p2 | 0.55 | 0.15 | 1 | As XP3. Every pfet stays at l = 0.15 um because a longer pfet loses current (9.4 nA at l = 0.18 um against 29.9 nA at 0.15 um, tt, w = 0.55 um) |

The device currents above are at |Vgs| = |Vds| = 0.5 V from `.venv/bin/python sim/size/run.py --devices` (2026-12-19). They explain most choices. A narrow nfet_01v8 at l = 0.15 um is very weak at 0.5 V, and far weaker still at ss -40 C, while l = 0.25 um lifts it by 4.6 times at tt and 39 times at ss. Beyond 0.25 um the gain flattens (1.02 nA at l = 0.30 um, ss) while the gate area grows.

The widths come from the row template (Cell generator, section Row template). It draws one n width and one p width per cell, and the p diffusion must end at 2.16 um, below the full-width hvtp band that abutment with the kit's cells needs. With 0.42 um nfets, 0.55 um is the widest p that still leaves two channel tracks for gate contacts, so every pfet is 0.55 um, the NOR pull-up included.

No nfet_01v8_lvt is used. At 0.42 by 0.15 um it gives 47 nA (tt) and 0.54 nA (ss), so at ss it is weaker than the l = 0.25 um nfet_01v8. The nfets are also the stronger side at ss already, and every worst arc waits on a pfet.

Every device has one finger. Note for layout that the n and p gates of one poly column differ in length (0.25 and 0.15 um).

With every nfet at l = 0.15 um and the pfets as in the cell (sim/size/candidates/gr_xor2_1_l015.spice, in the run below), the worst delay is 1.52 us at tt and 551 us at ss, 6.1 and 23 times the chosen sizing, and the rise/fall balance is 4.16 and 8.04.

## Why the 10-device form

The 12-device form (two input inverters and a complementary XOR stage, sim/size/candidates/gr_xor2_1_12t.spice) was given the cell's sizing rule, every pfet 0.55 by 0.15 um and every nfet 0.42 by 0.25 um, and ran through the same bench in the same run. The NOR2 and AOI21 form is 2 % faster at both corners, draws 5 % less energy per transition and has about half the largest leakage at tt, with two fewer devices. The 12-device form is slightly better balanced, but only because its worst fall is slower. Its output rise also passes two pfets in series and is no faster.

| figure | 10 devices, tt | 12 devices, tt | 10 devices, ss | 12 devices, ss |
| --- | --- | --- | --- | --- |
| worst delay | 250 ns | 254 ns | 23.5 us | 24.0 us |
| worst rise / worst fall delay | 250 / 222 ns | 254 / 251 ns | 23.5 / 10.8 us | 24.0 / 11.4 us |
| rise/fall balance | 1.12 | 1.01 | 2.18 | 2.11 |
| energy per output transition | 1.51 fJ | 1.59 fJ | 1.48 fJ | 1.56 fJ |
| largest leakage | 5.41 pW | 11.2 pW | 26 fW | 31 fW |

## Figures at 0.5 V

These come from the netlist that `signoff extract signoff/grapl.toml gr_xor2_1` writes from the layout, with its drawn junction areas and 5.03 fF of wiring capacitance. The kit's sky130_fd_sc_hd__xor2_1 was extracted from the kit's layout the same way. Both ran through the sizing bench on 2026-12-20, on the layout that the generator drew that day, with ngspice 45 and the libs.tech/combined models:

```
.venv/bin/python sim/size/run.py --cells --arcs --jobs 3 --variant \
    xor2_ext=gr_xor2_1:build/extracted/gr_xor2_1.spice \
    kitxor2_ext=kit_xor2_1:build/extracted/sky130_fd_sc_hd__xor2_1.spice
```

The output carries 10 fF. Each input is a straight ramp from 0 to 100 % in 20 ns at tt and 1 us at ss. Every single-input change is applied once in each direction from each state of the other input, and each vector is held for 4 us (tt) and 200 us (ss), or 100 us and 20 ms for the kit cell. Delay runs from the input's 50 % to the output's 50 %, and slew from 20 % to 80 %. Energy is 0.5 V times the charge drawn from VPWR over the hold, less the settled leakage over the same time. Leakage is the current from VPWR and VPB at the operating point of each input state, times 0.5 V. The schematic columns come from the run of the same bench on cells/gr_xor2_1.spice (`.venv/bin/python sim/size/run.py --arcs --hand`, 2026-12-19) that the sizing above quotes. A rerun on 2026-12-20 (`--cells gr_xor2_1 gr_maj3_1 --arcs --hand --jobs 3`) gave the same figures.

| figure | extracted, tt | schematic, tt | kit xor2_1 extracted, tt | extracted, ss | schematic, ss | kit xor2_1 extracted, ss |
| --- | --- | --- | --- | --- | --- | --- |
| highest low level | 0.02 mV | 0.02 mV | 0.00 mV | 0.00 mV | 0.00 mV | 31.8 mV |
| lowest high level | 500.0 mV | 500.0 mV | 500.0 mV | 500.0 mV | 500.0 mV | 500.0 mV |
| settled within 10 % in the hold | yes | yes | yes | yes | yes | no |
| worst delay | 304.3 ns | 250 ns | 6.06 us | 27.6 us | 23.5 us | not reached in 20 ms |
| worst rise / worst fall delay | 304.3 / 260.7 ns | 250 / 222 ns | 6.06 / 3.95 us | 27.6 / 18.9 us | 23.5 / 10.8 us | not reached |
| rise/fall balance | 1.17 | 1.12 | 1.54 | 1.45 | 2.18 | not reached |
| worst slew | 302 ns | 273 ns | 7.04 us | 31.2 us | 28.0 us | not reached |
| energy per output transition | 1.83 fJ | 1.51 fJ | 2.00 fJ | 1.79 fJ | 1.48 fJ | not meaningful |
| energy per rise / fall | 3.14 / 0.52 fJ | 2.79 / 0.24 fJ | 3.38 / 0.62 fJ | 3.10 / 0.49 fJ | 2.74 / 0.22 fJ | not meaningful |
| leakage, least to largest | 2.43 to 5.39 pW | 2.45 to 5.41 pW | 2.3 to 26.0 fW | 0.3 to 0.5 fW | 15 to 26 fW | not meaningful |

Our cell settles on both rails at both corners. The kit cell works at tt but is 20 times slower, because its pull-ups are pfet_01v8_hvt. At ss -40 C its rising outputs reach only 0.24 to 0.26 V by the end of the 20 ms hold. One of its operating points was found only by ngspice's transient fallback, after gmin and source stepping had failed, and in state A = 1, B = 1 it sits at 31.8 mV with a negative supply current. Its ss energy and leakage are therefore left out.

The extracted figures differ from the schematic ones by more than 10 % in these places:

- **Delay, +22 % at tt and +17 % at ss.** The drawn junctions and 5.03 fF of wiring load every node. The schematic has neither.
- **Worst fall, +17 % at tt and +76 % at ss** (18.9 us against 10.8 us). The slowest fall is X falling with the other input low. It waits for `nor` to rise through the two series pfets XP1 and XP2, which are weakest at ss, and `nor` now carries its drain junctions and 1.11 fF of wiring. The balance improves from 2.18 to 1.45 at ss because the falls slowed more than the rises.
- **Slew, +11 % at both corners.** X carries the drain junctions of XN3, XN4 and XP5 and 0.43 fF of wiring.
- **Energy, +21 % at both corners.** More capacitance is charged from VPWR on every edge. The energy per fall, which charges internal nodes only, grows the most (0.52 against 0.24 fJ at tt).
- **ss leakage, 50 times lower.** The schematic has no drain and source areas, so the models give each reverse-biased junction a fixed saturation current of about 10 fA. The extracted devices have their drawn areas, and the whole cell leaks 0.3 to 0.5 fW. The tt leakage is the off pfets' channel current and agrees within 1 %.

X rises through two 0.55 um pfets in series (XP5 with XP3 or XP4). From tt to ss -40 C a pfet_01v8 loses 100 times its current, while the l = 0.25 um nfet loses 35 times, so the rise is the worst arc at both corners. A wider single finger cannot close the gap, because the row template stops the p row at 0.55 um beside 0.42 um nfets. The specification gives no limit for the balance.

Delay of each arc (extracted):

| arc | side input | X | tt delay | tt slew | ss delay | ss slew |
| --- | --- | --- | --- | --- | --- | --- |
| A rise | B = 0 | rise | 300 ns | 297 ns | 26.9 us | 30.7 us |
| A fall | B = 0 | fall | 261 ns | 141 ns | 18.9 us | 5.7 us |
| B rise | A = 0 | rise | 304 ns | 302 ns | 27.6 us | 31.2 us |
| A rise | B = 1 | fall | 256 ns | 287 ns | 9.5 us | 10.8 us |
| B fall | A = 1 | rise | 266 ns | 297 ns | 26.4 us | 30.7 us |
| B rise | A = 1 | fall | 252 ns | 287 ns | 9.4 us | 10.8 us |
| A fall | B = 1 | rise | 273 ns | 302 ns | 27.1 us | 31.2 us |
| B fall | A = 0 | fall | 252 ns | 141 ns | 18.5 us | 5.7 us |

Leakage in each input state (extracted):

| A | B | tt | ss |
| --- | --- | --- | --- |
| 0 | 0 | 3.02 pW | 0.3 fW |
| 1 | 0 | 2.43 pW | 0.3 fW |
| 0 | 1 | 3.02 pW | 0.3 fW |
| 1 | 1 | 5.39 pW | 0.5 fW |

## Liberty

The Liberty files lib/grapl__tt_025C_0v50.lib and lib/grapl__ss_n40C_0v50.lib come from `make char libs views` on 2026-12-20, on the same extracted netlist (doc/characterisation.md). Their slew index follows the cell's speed: 77.5 to 1240 ns at tt and 8 to 128 us at ss. The loads are 2.5 to 40 fF at both corners. The figures below are at the middle slew (310 ns and 32 us) and 10 fF, so they are slower than the bench above, which drives with a 20 ns or 1 us ramp. They were read from the committed files on 2026-12-20 with grapl.liberty: the worst delay, mean internal energy and largest leakage by `liberty.summary(liberty.read(path))`, and the other rows from the tables and pin groups that `liberty.read` returns. signoff's arcs check simulates every table again, and in `signoff run signoff/grapl.toml` on 2026-12-20, on these layouts and Liberty files, every arcs item of gr_xor2_1 passed at both corners.

| figure | tt | ss |
| --- | --- | --- |
| worst delay (B to X rise) | 508 ns | 49.8 us |
| largest delay in the tables (1240 ns or 128 us slew, 40 fF) | 1.66 us | 168 us |
| mean internal energy per output transition | 0.55 fJ | 0.53 fJ |
| leakage, mean and largest state | 3.46 and 5.39 pW | 0.37 and 0.48 fW |
| pin capacitance A, rise / fall | 2.70 / 2.61 fF | 2.51 / 2.51 fF |
| pin capacitance B, rise / fall | 2.73 / 2.79 fF | 2.74 / 2.75 fF |

Internal energy leaves out the C V² that the supply spends on the load on an output rise, which is why it is smaller than the bench's energy per transition.

## Checks on the schematic figures

Two arcs have one stage only and were compared with hand figures from a DC run of the devices that drive them, taking C as the 10 fF load. The runner fails if any of these falls outside 0.7 to 1.4 times the hand figure.

| arc | corner | path | I at full drive | C·V/2/I | C·dV/I(V) | simulated |
| --- | --- | --- | --- | --- | --- | --- |
| A rise, B = 1, X fall | tt | XN4, XN5 | 14.1 nA | 177 ns | 185 ns | 222 ns |
| B fall, A = 1, X rise | tt | XP5, XP4 | 13.7 nA | 183 ns | 195 ns | 229 ns |
| A rise, B = 1, X fall | ss | XN4, XN5 | 0.370 nA | 6.76 us | 7.07 us | 8.35 us |
| B fall, A = 1, X rise | ss | XP5, XP4 | 0.132 nA | 18.9 us | 20.2 us | 22.9 us |

The simulation is 13 to 25 % slower than the hand figures. This is expected because the hand figures ignore the input ramp and the node's own capacitance. The 20 % to 80 % slews, worked the same way from the sweep, are 234 ns and 254 ns at tt against 253 ns and 268 ns simulated, and 8.96 us and 26.2 us at ss against 9.60 us and 27.7 us. The rising arc draws 2.82 fJ (tt) and 2.76 fJ (ss) from VPWR, against the 2.50 fJ that charging 10 fF to 0.5 V takes. The leakage in state A = 0, B = 0 is the off current of XN1, XN2 and XP5 with 0.5 V across each, 3.03 pW at tt and 15.3 fW at ss, and the bench gives 3.03 pW and 15.3 fW. A rerun of both cells with the time step a quarter as long (`--cells gr_xor2_1 gr_maj3_1 --refine 4`, same date) moved the worst delays by under 1 %.

## Layout

The layout is generated by `python -m grapl.build` from cells/gr_xor2_1.spice, which `make cells` runs into build/. The figures below were read on 2026-12-20 from the build that followed the generator change of that day (its LEF, its GDS and build/solve/gr_xor2_1.json), and from `signoff run signoff/grapl.toml` on the same build. The kit cell's wiring is the capacitance in the netlist that `signoff extract signoff/grapl.toml sky130_fd_sc_hd__xor2_1` wrote on 2026-12-20.

| figure | gr_xor2_1 | kit xor2_1 |
| --- | --- | --- |
| size | 4.14 x 2.72 um (9 sites) | 3.22 x 2.72 um (7 sites) |
| area | 11.26 um² | 8.76 um² |
| wiring capacitance, extracted (C only) | 5.03 fF | 4.16 fF |

The cell is 1.29 times the kit cell's area.

Every signal pin is on li1, and its label sits on the li1 routing grid. The rails are the full-width met1 VGND and VPWR of the row template. The gate columns are at x = 0.69 (B), 1.255 (A), 1.99 (A), 2.47 (B) and 3.585 um (`nor`).

| pin | label at (x, y) um | shape |
| --- | --- | --- |
| A | 2.07, 0.51 | li1 joining the gate contacts of both A columns on the 1.27 um track, within x 1.09 to 2.155, y 0.425 to 1.355 |
| B | 0.69, 2.21 | li1 joining the gate contacts of both B columns through a trunk at y 1.525 to 1.695, within x 0.605 to 2.555, y 1.125 to 2.295 |
| X | 3.45, 1.53 | li1 from the n-row drain strap (x 2.725 to 2.895) to the p-row drain strap (x 3.205 to 3.535), within y 0.255 to 2.295 |

Two nets run on met1, and the LEF lists each of them, with its li1-to-met1 pads, as OBS. The kit's xor2_1 has no met1 but its rails, so a router sees less free met1 over this cell than over the kit cell. The nets were named by tracing the GDS's connectivity in KLayout to the schematic's devices.

| net | met1 run | y (um) | x (um) |
| --- | --- | --- | --- |
| nor | over the channel on the 0.93 um track, from the p-row and n-row drain straps to the gate contact of XN3 and XP5 | 0.86 to 1.00 | 0.195 to 3.67 |
| p2 | over the p row, joining its two straps | 2.14 to 2.28 | 2.12 to 3.935 |

The generator drew its first placement, the optimum that CP-SAT found and z3 confirmed, because it routed. The solve file records one placement round and no routing nogood. The counts are from build/solve/gr_xor2_1.json.

| model | solves | infeasible | z3 calls | z3 rlimit | CP-SAT conflicts | CP-SAT branches |
| --- | --- | --- | --- | --- | --- | --- |
| place | 1 | 0 | 2 | 59,772 | 43 | 1,362 |
| route | 1 | 0 | 2 | 98,876 | 85 | 1,222 |
| compact | 2 | 0 | 4 | 62,269 | 6 | 313 |

In that signoff run every drawn check passed for gr_xor2_1:

| check | result |
| --- | --- |
| drc | no violation (density and antenna rules not run) |
| lvs | 10 devices and 7 ports match, port order as the LEF's pins |
| pex | 5.03 fF of wiring (wire resistance is not extracted in this configuration) |
| lef | size 4.14 by 2.72 um, 7 pins, no metal outside a PIN or OBS |
| original | differs from all 1170 kit cells |
| abutment | no violation on 84 side-by-side junctions in 13 rows, over the library's built cells |

The run's verdict was SIGNOFF OPEN. Every item that failed is on the pending list, and none of them belongs to gr_xor2_1: they are the cells not built yet, the block that is not routed yet, and a fault check whose row starts with 'tool:'.
