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

These come from `.venv/bin/python sim/size/run.py --arcs --hand`, run on 2026-12-19 with ngspice 45 on the schematic, beside the kit's sky130_fd_sc_hd__xor2_1 schematic read from the PDK. The models are libs.tech/combined. The output carries 10 fF. Each input is a straight ramp from 0 to 100 % in 20 ns at tt and 1 us at ss. Every single-input change is applied once in each direction from each state of the other input, and each vector is held for 4 us (tt) and 200 us (ss), or 100 us and 20 ms for the kit cell. Delay runs from the input's 50 % to the output's 50 %, and slew from 20 % to 80 %. Energy is 0.5 V times the charge drawn from VPWR over the hold, less the settled leakage over the same time. Leakage is the current from VPWR and VPB at the operating point of each input state, times 0.5 V.

| figure | gr_xor2_1, tt | kit xor2_1, tt | gr_xor2_1, ss | kit xor2_1, ss |
| --- | --- | --- | --- | --- |
| highest low level | 0.02 mV | 0.00 mV | 0.00 mV | 0.01 mV |
| lowest high level | 500.0 mV | 500.0 mV | 500.0 mV | 493.2 mV |
| settled within 10 % in the hold | yes | yes | yes | no, the rising arcs end at 0.26 to 0.31 V after 20 ms |
| worst delay | 250 ns | 5.18 us | 23.5 us | 18.9 ms |
| worst rise / worst fall delay | 250 / 222 ns | 5.18 / 2.44 us | 23.5 / 10.8 us | 18.9 / 5.1 ms |
| rise/fall balance | 1.12 | 2.12 | 2.18 | 3.68 |
| worst slew | 273 ns | 6.14 us | 28.0 us | not reached |
| energy per output transition | 1.51 fJ | 1.64 fJ | 1.48 fJ | 0.87 fJ, rises incomplete |
| energy per rise / fall | 2.79 / 0.24 fJ | 2.91 / 0.36 fJ | 2.74 / 0.22 fJ | 1.41 / 0.33 fJ |
| leakage, least to largest | 2.45 to 5.41 pW | 26 to 50 fW | 15 to 26 fW | 15 to 25 fW |

The settled levels come from an operating point in each input state, and both cells are within 10 % of the rails at both corners. The kit cell works at 0.5 V but its hvt pull-ups make it 21 times slower at tt. At ss -40 C it needs close to 20 ms for a rising output.

The rise/fall balance is 1.12 at tt but 2.18 at ss -40 C, where every output rise takes more than twice the worst fall. This is the cell's weakest figure. X rises through two 0.55 um pfets in series (XP5 with XP3 or XP4), and from tt to ss -40 C a pfet_01v8 loses 100 times its current while the l = 0.25 um nfet loses 35 times. The series pfets give 13.7 nA against 14.1 nA for the A-B stack at tt, but 0.132 nA against 0.370 nA at ss (see the checks below). A wider single finger cannot close the gap, because the row template stops the p row at 0.55 um beside 0.42 um nfets, and even 1.0 um would give only 0.41 nA against 0.30 nA. The specification gives no limit for the balance, so no check passes or fails on it, and the imbalance at ss stands as a known shortfall of this sizing.

Delay of each arc:

| arc | side input | X | tt delay | tt slew | ss delay | ss slew |
| --- | --- | --- | --- | --- | --- | --- |
| A rise | B = 0 | rise | 249 ns | 268 ns | 23.3 us | 27.7 us |
| A fall | B = 0 | fall | 175 ns | 125 ns | 10.8 us | 4.8 us |
| B rise | A = 0 | rise | 250 ns | 273 ns | 23.4 us | 28.0 us |
| A rise | B = 1 | fall | 222 ns | 253 ns | 8.3 us | 9.6 us |
| B fall | A = 1 | rise | 229 ns | 268 ns | 22.9 us | 27.7 us |
| B rise | A = 1 | fall | 218 ns | 253 ns | 8.2 us | 9.6 us |
| A fall | B = 1 | rise | 237 ns | 273 ns | 23.5 us | 28.0 us |
| B fall | A = 0 | fall | 167 ns | 125 ns | 10.3 us | 4.8 us |

Leakage in each input state:

| A | B | tt | ss |
| --- | --- | --- | --- |
| 0 | 0 | 3.03 pW | 15 fW |
| 1 | 0 | 2.45 pW | 25 fW |
| 0 | 1 | 3.04 pW | 25 fW |
| 1 | 1 | 5.41 pW | 26 fW |

At tt the leakage is the channel current of the off pfets. At ss -40 C the channel current is smaller than the junction current that the models give a device with no drain and source area (BSIM4 uses a fixed saturation current of 1e-14 A when the area and perimeter are zero). Every schematic device here, and in the kit schematic, is such a device, so the ss leakage is about 10 fA per reverse-biased junction in both cells. The extracted netlist will replace it with the drawn areas. The schematic also has no diffusion capacitance, so the extracted delays will be somewhat longer.

## Checks on the figures

Two arcs have one stage only and were compared with hand figures from a DC run of the devices that drive them, taking C as the 10 fF load. The runner fails if any of these falls outside 0.7 to 1.4 times the hand figure.

| arc | corner | path | I at full drive | C·V/2/I | C·dV/I(V) | simulated |
| --- | --- | --- | --- | --- | --- | --- |
| A rise, B = 1, X fall | tt | XN4, XN5 | 14.1 nA | 177 ns | 185 ns | 222 ns |
| B fall, A = 1, X rise | tt | XP5, XP4 | 13.7 nA | 183 ns | 195 ns | 229 ns |
| A rise, B = 1, X fall | ss | XN4, XN5 | 0.370 nA | 6.76 us | 7.07 us | 8.35 us |
| B fall, A = 1, X rise | ss | XP5, XP4 | 0.132 nA | 18.9 us | 20.2 us | 22.9 us |

The simulation is 13 to 25 % slower than the hand figures. This is expected because the hand figures ignore the input ramp and the node's own capacitance. The 20 % to 80 % slews, worked the same way from the sweep, are 234 ns and 254 ns at tt against 253 ns and 268 ns simulated, and 8.96 us and 26.2 us at ss against 9.60 us and 27.7 us. The rising arc draws 2.82 fJ (tt) and 2.76 fJ (ss) from VPWR, against the 2.50 fJ that charging 10 fF to 0.5 V takes. The leakage in state A = 0, B = 0 is the off current of XN1, XN2 and XP5 with 0.5 V across each, 3.03 pW at tt and 15.3 fW at ss, and the bench gives 3.03 pW and 15.3 fW. A rerun of both cells with the time step a quarter as long (`--cells gr_xor2_1 gr_maj3_1 --refine 4`, same date) moved the worst delays by under 1 %.

## Layout

The layout is generated by `python -m grapl.build` from cells/gr_xor2_1.spice, which `make cells` runs into build/. The figures below come from `make cells` and `signoff run signoff/grapl.toml --only drc,lvs,pex,lef,original,abutment`, both run on 2026-12-19.

| figure | gr_xor2_1 | kit xor2_1 |
| --- | --- | --- |
| size | 5.06 x 2.72 um (11 sites) | 3.22 x 2.72 um (7 sites) |
| area | 13.76 um² | 8.76 um² |
| wiring capacitance, extracted (C only) | 6.04 fF | not extracted here |

The cell is 1.57 times the kit cell's area.

Every signal pin is on li1, and its label sits on the li1 routing grid. The rails are the full-width met1 VGND and VPWR of the row template.

| pin | label at (x, y) um | shape |
| --- | --- | --- |
| A | 4.37, 0.93 | gate bar, x 4.285 to 4.455, y 0.765 to 1.275 |
| B | 0.69, 0.93 | gate bar, x 0.605 to 0.775, y 0.845 to 1.615, and a second gate pad at x 2.445 to 2.775 |
| X | 1.15, 1.61 | output strap, x 1.065 to 1.235, y 0.255 to 1.695 |

Three nets run on met1, and the LEF lists each of them, with its li1-to-met1 pads, as OBS. The kit's xor2_1 keeps its met1 to the rails, so a router sees less free met1 over this cell than over the kit cell.

| net | met1 run | y (um) | x (um) |
| --- | --- | --- | --- |
| n1 | over the n row, joining its two straps | 0.425 to 0.565 | 0.195 to 4.72 |
| p2 | over the p row, joining its straps | 1.965 to 2.105 | 1.065 to 4.72 |
| B | over the channel on the 0.93 um track, joining its two gate contacts | 0.86 to 1.00 | 0.605 to 2.695 |

The generator tried 6 placements. Two of them could not be routed in the channel (both solvers proved it), and the other four were routed and compacted. The generator keeps the narrowest of those (the first on a tie), and it drew the third placement tried. The solver counts are summed over every placement tried, from build/solve/gr_xor2_1.json. The route counts include what the proofs of the two infeasible routings used.

| model | solves | infeasible | z3 calls | z3 rlimit | CP-SAT conflicts | CP-SAT branches |
| --- | --- | --- | --- | --- | --- | --- |
| place | 6 | 0 | 50 | 1,346,926 | 579 | 8,401 |
| route | 4 | 2 | 39 | 93,786 | 0 | 0 |
| compact | 4 | 0 | 160 | 702,771 | 1 | 21 |

In that signoff run every drawn check passed for gr_xor2_1:

| check | result |
| --- | --- |
| drc | no violation (density and antenna rules not run) |
| lvs | 10 devices and 7 ports match, port order as the LEF's pins |
| pex | 6.043 fF of wiring (wire resistance is not extracted in this configuration) |
| lef | size 5.06 by 2.72 um, 7 pins, no metal outside a PIN or OBS |
| original | differs from all 1170 kit cells |
| abutment | no violation on 34 side-by-side junctions in 10 rows, over the library's built cells |

The run's verdict was SIGNOFF PARTIAL, because `--only` leaves checks out, and each of these checks is still open on the pending rows of the cells not built yet.
