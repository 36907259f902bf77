# gr_ha_1

gr_ha_1 is a half adder for the 0.5 V rail. It is static CMOS with 14 devices. A NAND2 of the inputs drives an inverter, so COUT = A·B. The same `nand` node drives an OAI21 whose OR leg takes A and B, so `sumb` = !(nand·(A + B)) = !(A ^ B), and a second inverter gives SUM = A ^ B. This is the topology of the kit's sky130_fd_sc_hd__ha_1, resized for subthreshold operation: every nfet has l = 0.25 um, and every pull-up is a pfet_01v8 rather than the kit's pfet_01v8_hvt.

## Function

| A | B | COUT | SUM |
| --- | --- | --- | --- |
| 0 | 0 | 0 | 0 |
| 0 | 1 | 0 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 0 |

## Pins

The ports are in the order of the kit's ha_1: A B VGND VNB VPB VPWR COUT SUM.

| pin | direction | use |
| --- | --- | --- |
| A | input | data |
| B | input | data |
| COUT | output | A·B |
| SUM | output | A ^ B |
| VPWR | power | 0.5 V supply |
| VGND | ground | 0 V |
| VPB | n-well | joined to VPWR by the row's taps |
| VNB | substrate | joined to VGND by the row's taps |

## Schematic

The schematic is cells/gr_ha_1.spice, and it is the LVS reference. Internal nets are `nand` (the NAND2 output), `n1` (inside the NAND2 pull-down), `sumb` (the OAI21 output), `n2` (below the OAI21's `nand` device) and `p1` (inside the OAI21's A-B pull-up).

| device | type | D G S | W (um) | L (um) | nf | reason at 0.5 V |
| --- | --- | --- | --- | --- | --- | --- |
| XP1 | pfet_01v8 | nand A VPWR | 0.55 | 0.15 | 1 | `nand` rises through XP1 or XP2 and carries four gates (XP3, XN3, XP4, XN4). That rise starts the slowest arc at both corners (B fall with A = 1, SUM rise, 229 ns at tt and 18.3 us at ss). At ss a pfet gives 0.30 nA at 0.55 um against 0.16 nA at 0.42 um, and 0.55 um is the widest single finger that the row template allows |
| XP2 | pfet_01v8 | nand B VPWR | 0.55 | 0.15 | 1 | As XP1 |
| XN1 | nfet_01v8 | nand A n1 | 0.42 | 0.25 | 1 | At 0.42 um an l = 0.25 um nfet carries 31 nA (tt) and 0.90 nA (ss), where l = 0.15 um gives 6.8 nA and 0.023 nA. The series pair pulls `nand` down at the start of every COUT rise. At ss a single nfet is three times as strong as a single pfet, so the pair is not the slow part of those arcs |
| XN2 | nfet_01v8 | n1 B VGND | 0.42 | 0.25 | 1 | As XN1 |
| XP3 | pfet_01v8 | COUT nand VPWR | 0.55 | 0.15 | 1 | Output pull-up into the 10 fF load. COUT rises in 201 to 206 ns (tt) and 14.1 to 14.2 us (ss) |
| XN3 | nfet_01v8 | COUT nand VGND | 0.42 | 0.25 | 1 | Output pull-down. COUT falls in 157 to 161 ns (tt) and 9.2 to 9.5 us (ss), so the cell's one n width serves |
| XN4 | nfet_01v8 | sumb nand n2 | 0.42 | 0.25 | 1 | `nand` is the later input of the OAI21, so its device sits next to `sumb` |
| XN5 | nfet_01v8 | n2 A VGND | 0.42 | 0.25 | 1 | As XN1. With XN4 it pulls `sumb` down at the start of every SUM rise |
| XN6 | nfet_01v8 | n2 B VGND | 0.42 | 0.25 | 1 | As XN5 |
| XP4 | pfet_01v8 | sumb nand VPWR | 0.55 | 0.15 | 1 | Pulls `sumb` up when `nand` falls (A = B = 1). The SUM falls it starts take 222 to 227 ns (tt) and 10.2 to 10.3 us (ss), under the worst rise |
| XP5 | pfet_01v8 | sumb B p1 | 0.55 | 0.15 | 1 | The series pair pulls `sumb` up in state A = 0, B = 0. Those SUM falls take 177 to 184 ns (tt) and 11.0 to 11.5 us (ss) |
| XP6 | pfet_01v8 | p1 A VPWR | 0.55 | 0.15 | 1 | As XP5 |
| XP7 | pfet_01v8 | SUM sumb VPWR | 0.55 | 0.15 | 1 | Output pull-up into the 10 fF load, a single device at the end of every SUM rise, which is the worst arc at both corners. A longer pfet loses current (9.4 nA at l = 0.18 um against 29.9 nA at 0.15 um, tt, w = 0.55 um) |
| XN7 | nfet_01v8 | SUM sumb VGND | 0.42 | 0.25 | 1 | Output pull-down. SUM falls take at most 227 ns (tt) and 11.5 us (ss) |

The device currents above are at |Vgs| = |Vds| = 0.5 V from `.venv/bin/python sim/size/run.py --devices` (2026-12-20).

The widths come from the row template (Cell generator, section Row template), as in gr_xor2_1. With 0.42 um nfets, 0.55 um is the widest single p finger that still leaves the channel its gate-contact tracks. No nfet_01v8_lvt is used, because at 0.42 by 0.15 um it gives 0.54 nA at ss, less than the l = 0.25 um nfet_01v8, and the nfets are the stronger side at ss already.

Every device has one finger. Two-finger output pull-ups would shorten the COUT and SUM rises at ss, as they do in the full adder (gr_fa_1_inv in its datasheet), but they add two p columns, and width is where the first cells trail the kit's (gr_xor2_1 and gr_maj3_1 are 1.29 and 1.38 times its area in the layouts of 2026-12-20), so the _1 cell keeps one finger. Note for layout that the n and p gates of one poly column differ in length (0.25 and 0.15 um).

## Why the 14-device OAI form

Three topologies were given the same sizing rule (every pfet 0.55 by 0.15 um and every nfet 0.42 by 0.25 um) and ran through the sizing bench in one run:

| form | netlist | devices |
| --- | --- | --- |
| NAND2 and inverter for COUT, OAI21 and inverter for SUM | cells/gr_ha_1.spice | 14 |
| NAND2 and inverter for COUT, the NOR2 and AOI21 of gr_xor2_1 for SUM | sim/size/candidates/gr_ha_1_16t.spice | 16 |
| NAND2 and inverter for COUT, SUM = NOR2(COUT, NOR2(A, B)) | sim/size/candidates/gr_ha_1_14t_nor.spice | 14 |

| figure | OAI form, tt | 16 devices, tt | NOR form, tt | OAI form, ss | 16 devices, ss | NOR form, ss |
| --- | --- | --- | --- | --- | --- | --- |
| worst delay | 229 ns | 250 ns | 433 ns | 18.3 us | 23.5 us | 32.6 us |
| worst COUT rise / fall | 206 / 161 ns | 172 / 139 ns | 181 / 147 ns | 14.2 / 9.5 us | 13.0 / 7.3 us | 13.8 / 7.6 us |
| worst SUM rise / fall | 229 / 227 ns | 250 / 222 ns | 433 / 414 ns | 18.3 / 11.5 us | 23.5 / 10.8 us | 32.6 / 31.4 us |
| rise/fall balance | 1.01 | 1.12 | 1.05 | 1.59 | 2.18 | 1.04 |
| worst slew | 146 ns | 273 ns | 269 ns | 14.6 us | 28.0 us | 27.7 us |
| energy per output transition | 1.62 fJ | 1.53 fJ | 1.56 fJ | 1.58 fJ | 1.50 fJ | 1.53 fJ |
| largest leakage | 8.91 pW | 11.3 pW | 9.76 pW | 46 fW | 46 fW | 46 fW |
| gate area (sum of W·L) | 1.31 um² | 1.50 um² | 1.31 um² | | | |

The OAI form is the fastest at both corners, 8 % ahead of the 16-device form at tt and 22 % at ss, with two fewer devices and a fifth less leakage at tt. It ends every arc in a single-device inverter, so its slews are half those of the other forms, and its series pfet pairs drive only the internal node `sumb`. In the 16-device form SUM rises through two series pfets, exactly as in gr_xor2_1, and its SUM figures match that cell's within 0.1 %. The NOR form is the slowest, because SUM waits for COUT: a change of A with B = 1 passes the NAND2, the COUT inverter and then a NOR2 whose rise goes through two series pfets. The OAI form draws 6 % more energy per output transition than the 16-device form, because `nand` drives four gates and `sumb` switches on every SUM edge, and its COUT is 19 % slower at tt for the same reason. Its worst arc is still a SUM rise, so the extra load on `nand` costs the cell nothing in its worst delay.

## Figures at 0.5 V

These figures come from the schematic, cells/gr_ha_1.spice, beside the kit's sky130_fd_sc_hd__ha_1 schematic from libs.ref/sky130_fd_sc_hd/spice. Both ran through the sizing bench in one run on 2026-12-20 with ngspice 45 and the libs.tech/combined models:

```
.venv/bin/python sim/size/run.py --group ha --arcs --second --jobs 3
```

These figures are not the shipped cell's. The extracted layout is slower and takes more energy, and its timing and energy are those of the Liberty files in lib/.

Each output carries 10 fF. Each input is a straight ramp from 0 to 100 % in 20 ns at tt and 1 us at ss. Every single-input change is applied once in each direction from each state of the other input, and each vector is held for 4 us (tt) and 200 us (ss), or 100 us and 20 ms for the kit cell. Delay runs from the input's 50 % to the output's 50 %, and slew from 20 % to 80 %. Energy is 0.5 V times the charge drawn from VPWR over the hold, less the settled leakage over the same time. An input change that moves both outputs shares its energy equally between them, as the characteriser does. Leakage is the current from VPWR and VPB at the operating point of each input state, times 0.5 V.

| figure | gr_ha_1, tt | kit ha_1, tt | gr_ha_1, ss | kit ha_1, ss |
| --- | --- | --- | --- | --- |
| highest low level | 0.01 mV | 0.00 mV | 0.00 mV | 0.00 mV |
| lowest high level | 500.0 mV | 500.0 mV | 500.0 mV | 499.2 mV |
| settled within 10 % in the hold | yes | yes | yes | yes |
| worst delay | 229 ns | 3.69 us | 18.3 us | 11.1 ms |
| worst rise / worst fall delay | 229 / 227 ns | 3.69 / 2.48 us | 18.3 / 11.5 us | 11.1 / 7.26 ms |
| rise/fall balance | 1.01 | 1.49 | 1.59 | 1.53 |
| worst slew | 146 ns | 2.66 us | 14.6 us | 8.30 ms |
| energy per output transition | 1.62 fJ | 1.67 fJ | 1.58 fJ | 1.56 fJ |
| energy per rise / fall | 1.97 / 1.27 fJ | 2.04 / 1.31 fJ | 1.94 / 1.22 fJ | 1.93 / 1.18 fJ |
| leakage, least to largest | 6.00 to 8.91 pW | 41.8 to 51.7 fW | 26 to 46 fW | 25 to 35 fW |
| gate area (sum of W·L) | 1.31 um² | 1.13 um² | | |

Our cell is 16 times faster than the kit's at tt and about 600 times faster at ss -40 C, where the kit's hvt pull-ups take up to 11.1 ms to lift an output to 50 %. The kit cell does settle within its 20 ms hold at ss, and its operating points converged without ngspice's fallbacks. Its leakage at tt is 140 to 170 times lower than ours, because pfet_01v8_hvt barely conducts at 0.5 V.

The ss leakage of both schematics is not the cell's own. The schematic devices have no drain and source areas (ad, as, pd, ps), so the models give each reverse-biased junction a fixed saturation current of about 10 fA. In gr_xor2_1 and gr_maj3_1 the extracted netlists, with their drawn areas, leak about 50 times less at ss than their schematics. The tt leakage is the off pfets' channel current, which extraction left within 2 % in those cells.

The energy per rise is under the 2.50 fJ that charging 10 fF to 0.5 V takes, because a change of B with A = 1 moves both outputs in opposite senses and shares its energy between them. The changes that move SUM alone upward (A rise with B = 0, B rise with A = 0) draw 2.66 to 2.67 fJ at both corners.

Delay of each arc (schematic):

| arc | side input | output | tt delay | tt slew | ss delay | ss slew |
| --- | --- | --- | --- | --- | --- | --- |
| A rise | B = 0 | SUM rise | 186 ns | 145 ns | 13.5 us | 14.6 us |
| A fall | B = 0 | SUM fall | 184 ns | 125 ns | 11.5 us | 4.80 us |
| B rise | A = 0 | SUM rise | 177 ns | 145 ns | 13.3 us | 14.6 us |
| A rise | B = 1 | COUT rise | 201 ns | 145 ns | 14.1 us | 14.6 us |
| A rise | B = 1 | SUM fall | 222 ns | 121 ns | 10.2 us | 4.50 us |
| B fall | A = 1 | COUT fall | 161 ns | 124 ns | 9.51 us | 4.72 us |
| B fall | A = 1 | SUM rise | 229 ns | 146 ns | 18.3 us | 14.6 us |
| B rise | A = 1 | COUT rise | 206 ns | 145 ns | 14.2 us | 14.6 us |
| B rise | A = 1 | SUM fall | 227 ns | 121 ns | 10.3 us | 4.50 us |
| A fall | B = 1 | COUT fall | 157 ns | 123 ns | 9.19 us | 4.67 us |
| A fall | B = 1 | SUM rise | 217 ns | 145 ns | 17.8 us | 14.6 us |
| B fall | A = 0 | SUM fall | 177 ns | 125 ns | 11.0 us | 4.80 us |

Leakage in each input state (schematic):

| A | B | tt | ss |
| --- | --- | --- | --- |
| 0 | 0 | 6.00 pW | 35.6 fW |
| 1 | 0 | 8.34 pW | 45.8 fW |
| 0 | 1 | 8.91 pW | 25.9 fW |
| 1 | 1 | 8.91 pW | 25.9 fW |

## Checks on the schematic figures

The bench's delay, slew, energy and leakage were compared with hand figures on gr_xor2_1 (see its datasheet). What is new in this run is the handling of two outputs, and it was checked with a second simulation. With `--second` the runner also characterises cells/gr_ha_1.spice with the characteriser's own deck (one grid point), whose settle transient drives the same ramps into the same 10 fF loads. The characteriser's slowest 20 % to 80 % output transition is then the bench's worst slew, measured by other code, and its operating points give the leakage of every state again. The runner fails if any ratio falls outside 0.95 to 1.05.

| figure | tt | ss |
| --- | --- | --- |
| worst slew, bench over characteriser | 1.0001 | 1.0003 |
| leakage in each of the 4 states, bench over characteriser | 1.0000 | 1.0000 |

The same runs give the pin capacitance, the charge into a pin over its own edge divided by 0.5 V:

| pin | tt, rise / fall | ss, rise / fall |
| --- | --- | --- |
| A | 1.81 / 1.77 fF | 1.67 / 1.67 fF |
| B | 1.75 / 1.72 fF | 1.66 / 1.63 fF |

## Layout

The layout is generated by `python -m grapl.build` from cells/gr_ha_1.spice, which `make cells` runs into build/. The figures below were read on 2026-12-20 from the build that followed the generator change of that day (its LEF, its GDS and build/solve/gr_ha_1.json), and from `signoff run signoff/grapl.toml` on the same build.

| figure | gr_ha_1 | kit ha_1 |
| --- | --- | --- |
| size | 6.90 x 2.72 um (15 sites) | 4.60 x 2.72 um (10 sites) |
| area | 18.77 um² | 12.51 um² |

The cell is 1.50 times the kit cell's area.

Five nets run on met1, and the LEF lists each of them, with its li1-to-met1 pads, as OBS. The kit's ha_1 has no met1 but its rails. The nets were named by tracing the GDS's connectivity in KLayout to the schematic's devices.

| net | met1 run | y (um) | x (um) |
| --- | --- | --- | --- |
| A | over the channel on the 0.93 um track, joining its two gate contacts | 0.86 to 1.00 | 2.285 to 4.835 |
| nand | over the channel on the 1.27 um track, from the NAND2's drain straps to the gate contacts of the COUT inverter and of XN4 and XP4 | 1.20 to 1.34 | 0.71 to 3.735 |
| B | over the channel on the 1.61 um track, joining its two gate contacts | 1.54 to 1.68 | 1.525 to 4.265 |
| n2 | over the n row, joining its two straps | 0.44 to 0.58 | 3.83 to 5.10 |
| sumb | over the p row, from the OAI21's drain straps to the gate contact of the SUM inverter | 2.14 to 2.28 | 3.225 to 5.925 |

The generator drew its first placement, the optimum that CP-SAT found and z3 confirmed, because it routed. The solve file records one placement round and no routing nogood. The counts are from build/solve/gr_ha_1.json.

| model | solves | infeasible | z3 calls | z3 rlimit | CP-SAT conflicts | CP-SAT branches |
| --- | --- | --- | --- | --- | --- | --- |
| place | 1 | 0 | 2 | 143,484 | 187 | 3,227 |
| route | 1 | 0 | 2 | 204,950 | 283 | 1,828 |
| compact | 2 | 0 | 4 | 903,070 | 66 | 586 |

In that signoff run every drawn check of gr_ha_1 passed: drc, lvs (14 devices and 8 ports match, port order as the LEF's pins), pex (8.06 fF of wiring), lef (6.90 by 2.72 um, 8 pins), original and abutment.
