# gr_fa_1

gr_fa_1 is the library's full adder for the 0.5 V rail, the 28-device mirror adder. A carry stage of 10 devices makes `coutb` = !(A·B + B·CIN + CIN·A), with the mirror pull-up and pull-down of gr_maj3_1. A sum stage of 14 devices makes `sumb` = !(A·B·CIN + (A + B + CIN)·coutb), and two inverters restore COUT and SUM. Every nfet has l = 0.25 um, every pull-up is a pfet_01v8, and every device has one finger.

## Function

| A | B | CIN | COUT | SUM |
| --- | --- | --- | --- | --- |
| 0 | 0 | 0 | 0 | 0 |
| 1 | 0 | 0 | 0 | 1 |
| 0 | 1 | 0 | 0 | 1 |
| 1 | 1 | 0 | 1 | 0 |
| 0 | 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 1 | 0 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 1 | 1 | 1 | 1 |

## Pins

The ports are in the order of the kit's fa_1: A B CIN VGND VNB VPB VPWR COUT SUM.

| pin | direction | use |
| --- | --- | --- |
| A | input | data |
| B | input | data |
| CIN | input | carry in |
| COUT | output | majority of A, B and CIN |
| SUM | output | A ^ B ^ CIN |
| VPWR | power | 0.5 V supply |
| VGND | ground | 0 V |
| VPB | n-well | joined to VPWR by the row's taps |
| VNB | substrate | joined to VGND by the row's taps |

## Schematic

The schematic is cells/gr_fa_1.spice, and it is the LVS reference. Internal nets are `coutb` (the carry stage's output), `sumb` (the sum stage's output), `pc1` and `pc2` (inside the carry pull-up), `nc1` and `nc2` (inside the carry pull-down), `ps1`, `ps2` and `ps3` (inside the sum pull-up) and `ns1`, `ns2` and `ns3` (inside the sum pull-down).

| device | type | D G S | W (um) | L (um) | nf | reason at 0.5 V |
| --- | --- | --- | --- | --- | --- | --- |
| XMPC1 | pfet_01v8 | pc1 A VPWR | 0.55 | 0.15 | 1 | `coutb` rises through two series pfets and carries four gates (XMPS4, XMNS1, XMPO1, XMNO1). That rise starts the slowest arc at both corners (B fall with A = 1, CIN = 0, where `coutb` rises, then `sumb` falls and SUM rises: 308 ns at tt and 25.2 us at ss). With all five carry pull-ups at w = 1.1 nf = 2 (gr_fa_1_carry) the worst ss delay falls by 21 %, for five more p columns, which we did not take (see Sizing). At ss a pfet gives 0.30 nA at 0.55 um against 0.16 nA at 0.42 um, and 0.55 um is the widest single finger that the row template allows |
| XMPC2 | pfet_01v8 | pc1 B VPWR | 0.55 | 0.15 | 1 | As XMPC1 |
| XMPC3 | pfet_01v8 | coutb CIN pc1 | 0.55 | 0.15 | 1 | As XMPC1. CIN sits next to `coutb` because in a ripple chain it is the input that arrives last |
| XMPC4 | pfet_01v8 | pc2 A VPWR | 0.55 | 0.15 | 1 | As XMPC1 |
| XMPC5 | pfet_01v8 | coutb B pc2 | 0.55 | 0.15 | 1 | As XMPC1 |
| XMNC1 | nfet_01v8 | coutb CIN nc1 | 0.42 | 0.25 | 1 | At 0.42 um an l = 0.25 um nfet carries 31 nA (tt) and 0.90 nA (ss), where l = 0.15 um gives 6.8 nA and 0.023 nA. `coutb` falls through two series nfets at the start of every COUT rise, and at ss a single nfet is three times as strong as a single pfet. CIN next to `coutb`, as in the pull-up |
| XMNC2 | nfet_01v8 | nc1 A VGND | 0.42 | 0.25 | 1 | As XMNC1 |
| XMNC3 | nfet_01v8 | nc1 B VGND | 0.42 | 0.25 | 1 | As XMNC1 |
| XMNC4 | nfet_01v8 | coutb B nc2 | 0.42 | 0.25 | 1 | As XMNC1 |
| XMNC5 | nfet_01v8 | nc2 A VGND | 0.42 | 0.25 | 1 | As XMNC1 |
| XMPS1 | pfet_01v8 | ps1 A VPWR | 0.55 | 0.15 | 1 | With XMPS4 this pulls `sumb` up when `coutb` is low and one input is low. The SUM falls that need it take at most 288 ns (tt) and 15.8 us (ss), under the worst SUM rise |
| XMPS2 | pfet_01v8 | ps1 B VPWR | 0.55 | 0.15 | 1 | As XMPS1 |
| XMPS3 | pfet_01v8 | ps1 CIN VPWR | 0.55 | 0.15 | 1 | As XMPS1 |
| XMPS4 | pfet_01v8 | sumb coutb ps1 | 0.55 | 0.15 | 1 | As XMPS1. `coutb` is the sum stage's late input, so its device sits next to `sumb` |
| XMPS5 | pfet_01v8 | ps2 A VPWR | 0.55 | 0.15 | 1 | `sumb` rises through the three-high stack only on the step into A = B = CIN = 0. Those SUM falls take 237 to 246 ns (tt) and 16.6 to 17.1 us (ss), under the worst SUM rise. With the stack at w = 1.1 nf = 2 (gr_fa_1_stack) the cell was 7 % slower at tt and 2 % slower at ss, because the stack is not on the worst path and the wider XMPS7 adds to `sumb`, which every SUM rise discharges |
| XMPS6 | pfet_01v8 | ps3 B ps2 | 0.55 | 0.15 | 1 | As XMPS5 |
| XMPS7 | pfet_01v8 | sumb CIN ps3 | 0.55 | 0.15 | 1 | As XMPS5 |
| XMNS1 | nfet_01v8 | sumb coutb ns1 | 0.42 | 0.25 | 1 | With XMNS2 to XMNS4 this pulls `sumb` down when `coutb` is high and any input is high, which starts every SUM rise except the one into A = B = CIN = 1. In the slowest arc it waits for `coutb` to rise. `coutb` next to `sumb`, as in the pull-up |
| XMNS2 | nfet_01v8 | ns1 A VGND | 0.42 | 0.25 | 1 | As XMNS1 |
| XMNS3 | nfet_01v8 | ns1 B VGND | 0.42 | 0.25 | 1 | As XMNS1 |
| XMNS4 | nfet_01v8 | ns1 CIN VGND | 0.42 | 0.25 | 1 | As XMNS1 |
| XMNS5 | nfet_01v8 | sumb CIN ns3 | 0.42 | 0.25 | 1 | The three-high stack pulls `sumb` down on the step into A = B = CIN = 1. Those SUM rises take 232 to 241 ns (tt) and 15.0 to 15.3 us (ss), under the worst SUM rise |
| XMNS6 | nfet_01v8 | ns3 B ns2 | 0.42 | 0.25 | 1 | As XMNS5 |
| XMNS7 | nfet_01v8 | ns2 A VGND | 0.42 | 0.25 | 1 | As XMNS5 |
| XMPO1 | pfet_01v8 | COUT coutb VPWR | 0.55 | 0.15 | 1 | Output pull-up into the 10 fF load. COUT rises in 216 to 223 ns (tt) and 14.5 to 14.8 us (ss). With both output pull-ups at w = 1.1 nf = 2 (gr_fa_1_inv) the worst ss delay falls by 16 % but the worst tt delay grows by 3 %, for two more p columns. That form is left to gr_fa_2, the adder with stronger output inverters |
| XMNO1 | nfet_01v8 | COUT coutb VGND | 0.42 | 0.25 | 1 | Output pull-down. COUT falls in 225 to 235 ns (tt) and 15.8 to 16.6 us (ss), most of it the `coutb` rise that comes first |
| XMPO2 | pfet_01v8 | SUM sumb VPWR | 0.55 | 0.15 | 1 | Output pull-up into the 10 fF load, at the end of every SUM rise, which is the worst arc at both corners. Sized as XMPO1. A longer pfet loses current (9.4 nA at l = 0.18 um against 29.9 nA at 0.15 um, tt, w = 0.55 um) |
| XMNO2 | nfet_01v8 | SUM sumb VGND | 0.42 | 0.25 | 1 | Output pull-down. SUM falls take at most 288 ns (tt) and 17.1 us (ss) |

The device currents above are at |Vgs| = |Vds| = 0.5 V from `.venv/bin/python sim/size/run.py --devices` (2026-12-20). The widths come from the row template (Cell generator, section Row template), as in gr_xor2_1 and gr_maj3_1. With 0.42 um nfets, 0.55 um is the widest single p finger that still leaves the channel its gate-contact tracks. No nfet_01v8_lvt is used, because at 0.42 by 0.15 um it gives 0.54 nA at ss, less than the l = 0.25 um nfet_01v8, and every worst arc waits on a pfet. Note for layout that the n and p gates of one poly column differ in length (0.25 and 0.15 um).

## Sizing

We started from every device at the first cells' sizes (every pfet 0.55 by 0.15 um and every nfet 0.42 by 0.25 um, one finger each), which is the chosen cell, and tried two-finger pull-ups where the run showed the time going. Each candidate differs from gr_fa_1 only in the devices named. All ran through the sizing bench in one run with the earlier sizing of this cell and the kit's fa_1 schematic:

```
.venv/bin/python sim/size/run.py --group fa --arcs --second --jobs 3
```

| candidate | change from gr_fa_1 | p / n fingers | gate area (sum of W·L) | worst delay, tt | worst delay, ss | energy per output transition, tt / ss | largest leakage, tt |
| --- | --- | --- | --- | --- | --- | --- | --- |
| gr_fa_1 | none | 14 / 14 | 2.63 um² | 308 ns | 25.2 us | 1.70 / 1.64 fJ | 9.49 pW |
| gr_fa_1_inv | XMPO1, XMPO2 at w = 1.1 nf = 2 | 16 / 14 | 2.79 um² | 319 ns | 21.2 us | 1.77 / 1.72 fJ | 12.0 pW |
| gr_fa_1_carry | XMPC1 to XMPC5 at w = 1.1 nf = 2 | 19 / 14 | 3.04 um² | 311 ns | 19.8 us | 1.73 / 1.67 fJ | 14.8 pW |
| gr_fa_1_carry2 | XMPC3, XMPC5 at w = 1.1 nf = 2 | 16 / 14 | 2.79 um² | 305 ns | 24.4 us | 1.72 / 1.66 fJ | 14.8 pW |
| gr_fa_1_pull | XMPC1 to XMPC5, XMPO1, XMPO2 at w = 1.1 nf = 2 | 21 / 14 | 3.20 um² | 342 ns | 19.4 us | 1.81 / 1.74 fJ | 17.8 pW |
| gr_fa_1_stack | XMPS5 to XMPS7 at w = 1.1 nf = 2 | 17 / 14 | 2.87 um² | 329 ns | 25.8 us | 1.73 / 1.67 fJ | 11.9 pW |
| gr_fa_1_today | every nfet 0.65 by 0.15 um, every pfet 0.84 by 0.15 um | 14 / 14 | 3.13 um² | 813 ns | 42.0 us | 1.87 / 1.82 fJ | 12.4 pW |
| kit fa_1 | the kit's schematic, hvt pull-ups | 14 / 14 | 2.01 um² | 5.54 us | not reached in 20 ms | 1.73 fJ / not meaningful | 76.9 fW |

The candidates' netlists are in sim/size/candidates/. Every finger is a poly column of the row template, so the larger finger count is the least number of gate columns the cell can have.

We kept every device at one finger. The chosen cell has the fewest columns (as many as the earlier sizing), the least gate area and energy, the lowest tt leakage, and a tt delay within 1 % of the best. Two-finger output or carry pull-ups (gr_fa_1_inv, gr_fa_1_carry, gr_fa_1_pull) gain 16 to 23 % at ss, where a pfet loses 100 times its tt current, but they cost 2 to 7 extra p columns (14 to 50 % more), and width is where our cells trail the kit's: gr_xor2_1 and gr_maj3_1 are 1.29 and 1.38 times the kit's area in the layouts of 2026-12-20, and the mirror adder has the most columns of the first cells. The carry-chain candidates also show that the ss gain needs all five carry pull-ups. Widening only the two next to `coutb` (gr_fa_1_carry2) gains 3 %. The output-inverter form (gr_fa_1_inv) is the one to take for gr_fa_2.

The ss gains of the two-finger candidates are, if anything, overstated. In the models a w = 1.1 um, nf = 2 pfet carries 0.70 nA at ss, while two w = 0.55 um fingers in parallel carry 0.60 nA (both 59.8 nA at tt, same `--devices` run). An extracted layout that lists the fingers as two devices would lose that 17 %.

Against the earlier sizing of this cell (nfets 0.65 by 0.15 um, pfets 0.84 by 0.15 um) the chosen cell is 2.6 times faster at tt and 1.7 times faster at ss, with 9 % less energy and 16 % less gate area.

## Figures at 0.5 V

These figures come from the schematic, cells/gr_fa_1.spice, beside the kit's sky130_fd_sc_hd__fa_1 schematic from libs.ref/sky130_fd_sc_hd/spice, in the run above on 2026-12-20 with ngspice 45 and the libs.tech/combined models. These figures are not the shipped cell's. The extracted layout is slower and takes more energy, and its timing and energy are those of the Liberty files in lib/.

Each output carries 10 fF. Each input is a straight ramp from 0 to 100 % in 20 ns at tt and 1 us at ss. Every single-input change is applied once in each direction from each state of the other inputs (24 changes, 36 output edges), and each vector is held for 8 us (tt) and 400 us (ss), or 20 us and 2 ms for gr_fa_1_today and 100 us and 20 ms for the kit cell. Delay runs from the input's 50 % to the output's 50 %, and slew from 20 % to 80 %. Energy is 0.5 V times the charge drawn from VPWR over the hold, less the settled leakage over the same time. An input change that moves both outputs shares its energy equally between them, as the characteriser does. Leakage is the current from VPWR and VPB at the operating point of each input state, times 0.5 V.

| figure | gr_fa_1, tt | kit fa_1, tt | gr_fa_1, ss | kit fa_1, ss |
| --- | --- | --- | --- | --- |
| highest low level | 0.01 mV | 0.00 mV | 0.00 mV | 0.00 mV |
| lowest high level | 500.0 mV | 500.0 mV | 500.0 mV | 499.2 mV |
| settled within 10 % in the hold | yes | yes | yes | no, 6 SUM rises |
| worst delay | 308 ns | 5.54 us | 25.2 us | not reached in 20 ms |
| worst COUT rise / fall | 223 / 235 ns | 2.69 / 3.41 us | 14.8 / 16.6 us | 6.21 / 11.1 ms |
| worst SUM rise / fall | 308 / 288 ns | 5.54 / 4.03 us | 25.2 / 17.1 us | not reached / 16.2 ms |
| rise/fall balance | 1.07 | 1.37 | 1.47 | not reached |
| worst slew | 148 ns | 2.68 us | 14.7 us | not reached |
| energy per output transition | 1.70 fJ | 1.73 fJ | 1.64 fJ | not meaningful |
| energy per rise / fall | 2.00 / 1.39 fJ | 2.06 / 1.39 fJ | 1.97 / 1.32 fJ | not meaningful |
| leakage, least to largest | 6.09 to 9.49 pW | 64.9 to 76.9 fW | 46 to 51 fW | 43 to 50 fW |
| gate area (sum of W·L) | 2.63 um² | 2.01 um² | | |

Our cell settles on both rails at both corners. The kit cell works at tt but is 18 times slower, because its pull-ups are pfet_01v8_hvt. At ss -40 C its COUT edges and SUM falls finish within the 20 ms hold (up to 16.2 ms), but 6 of its 12 SUM rises end at 0.24 to 0.40 V, and two of them never reach 50 %. Those are the SUM rises that follow a COUT fall, the same arcs that are slowest in our cell. Its ss energy is therefore left out. Its operating points converged without ngspice's fallbacks.

The slowest arc is a SUM rise that follows a COUT fall (B fall with A = 1, CIN = 0). `coutb` must rise through two series pfets while it carries four gates, and only then can `sumb` fall and XMPO2 pull SUM up, so the arc passes two pfet stages. From tt to ss -40 C a pfet_01v8 loses 100 times its current and the l = 0.25 um nfet 35 times, which is why the balance grows from 1.07 to 1.47.

The ss leakage of both schematics is not the cell's own. The schematic devices have no drain and source areas (ad, as, pd, ps), so the models give each reverse-biased junction a fixed saturation current of about 10 fA. In gr_xor2_1 and gr_maj3_1 the extracted netlists, with their drawn areas, leak about 50 times less at ss than their schematics. The tt leakage is the off pfets' channel current, which extraction left within 2 % in those cells, and it is 100 times the kit cell's.

The energy per rise is under the 2.50 fJ that charging 10 fF to 0.5 V takes, because the changes that move COUT and SUM in opposite senses share their energy between the two. The changes that move SUM alone upward draw 2.54 to 2.69 fJ at tt and 2.59 to 2.66 fJ at ss.

Slowest arc of each output and edge (schematic):

| output | edge | tt arc | tt delay | ss arc | ss delay |
| --- | --- | --- | --- | --- | --- |
| COUT | rise | A rise, B = 1, CIN = 0 | 223 ns | B rise, A = 0, CIN = 1 | 14.8 us |
| COUT | fall | B fall, A = 1, CIN = 0 | 235 ns | B fall, A = 1, CIN = 0 | 16.6 us |
| SUM | rise | B fall, A = 1, CIN = 0 | 308 ns | B fall, A = 1, CIN = 0 | 25.2 us |
| SUM | fall | B rise, A = 0, CIN = 1 | 288 ns | A fall, B = 0, CIN = 0 | 17.1 us |

Leakage in each input state (schematic):

| A | B | CIN | tt | ss |
| --- | --- | --- | --- | --- |
| 0 | 0 | 0 | 6.09 pW | 50.7 fW |
| 1 | 0 | 0 | 8.29 pW | 50.8 fW |
| 0 | 1 | 0 | 8.38 pW | 50.9 fW |
| 1 | 1 | 0 | 8.50 pW | 46.0 fW |
| 0 | 0 | 1 | 8.98 pW | 46.0 fW |
| 1 | 0 | 1 | 8.38 pW | 50.8 fW |
| 0 | 1 | 1 | 8.97 pW | 50.9 fW |
| 1 | 1 | 1 | 9.49 pW | 51.3 fW |

## Checks on the schematic figures

The bench's delay, slew, energy and leakage were compared with hand figures on gr_xor2_1 (see its datasheet). What is new in this run is the handling of two outputs, and it was checked with a second simulation. With `--second` the runner also characterises cells/gr_fa_1.spice with the characteriser's own deck (one grid point), whose settle transient drives the same ramps into the same 10 fF loads. The characteriser's slowest 20 % to 80 % output transition is then the bench's worst slew, measured by other code, and its operating points give the leakage of every state again. The runner fails if any ratio falls outside 0.95 to 1.05.

| figure | tt | ss |
| --- | --- | --- |
| worst slew, bench over characteriser | 0.9997 | 1.0003 |
| leakage in each of the 8 states, bench over characteriser | 1.0000 | 1.0000 |

The same runs give the pin capacitance, the charge into a pin over its own edge divided by 0.5 V. CIN drives six gates where A and B drive eight, so the input that a ripple chain waits on is the lightest.

| pin | tt, rise / fall | ss, rise / fall |
| --- | --- | --- |
| A | 3.56 / 3.51 fF | 3.26 / 3.15 fF |
| B | 3.40 / 3.40 fF | 3.17 / 3.15 fF |
| CIN | 2.54 / 2.51 fF | 2.37 / 2.29 fF |

## Layout

The layout is generated by `python -m grapl.build` from cells/gr_fa_1.spice, which `make cells` runs into build/. The figures below were read on 2026-12-20 from the build that followed the generator change of that day (its LEF, its GDS and build/solve/gr_fa_1.json), and from `signoff run signoff/grapl.toml` on the same build.

| figure | gr_fa_1 | kit fa_1 |
| --- | --- | --- |
| size | 10.12 x 2.72 um (22 sites) | 7.36 x 2.72 um (16 sites) |
| area | 27.53 um² | 20.02 um² |

The cell is 1.38 times the kit cell's area, inside the aim of 24 sites (1.5 times). It has 14 gate columns and one diffusion break, at the same place in both rows, between the sum stage and the output inverters.

Eight nets run on met1, and the LEF lists each of them, with its li1-to-met1 pads, as OBS. The kit's fa_1 has one met1 run of its own (x 1.47 to 5.46 um). The nets were named by tracing the GDS's connectivity in KLayout to the schematic's devices. The carry-bar net `coutb` runs on met1 over the n row, from the carry stage's drain strap to the gate contacts of XMPS4 and XMNS1 and of the COUT inverter, through li1-to-met1 stacks.

| net | met1 run | y (um) | x (um) |
| --- | --- | --- | --- |
| nc1 | over the n row, joining its two straps | 0.44 to 0.58 | 0.195 to 1.57 |
| coutb | over the n row, from its drain strap to two gate contacts | 0.44 to 0.58 | 2.325 to 9.235 |
| B | over the channel on the 0.93 um track, joining the gate contacts of its four columns | 0.86 to 1.00 | 0.605 to 6.745 |
| CIN | over the channel on the 1.27 um track, joining the gate contacts of its three columns | 1.20 to 1.34 | 1.985 to 6.265 |
| A | over the channel on the 1.61 um track, joining the gate contacts of its four columns | 1.54 to 1.68 | 1.135 to 7.255 |
| pc1 | over the p row, joining its two straps | 2.14 to 2.28 | 0.195 to 1.57 |
| ps1 | over the p row, joining its two straps | 2.14 to 2.28 | 4.015 to 5.245 |
| sumb | over the p row, from its drain strap to the gate contact of the SUM inverter | 2.14 to 2.28 | 5.755 to 8.555 |

The first placement could not be routed. Both solvers proved it, and the smallest window of columns whose own routing was still infeasible went back into the placement model as a nogood. The second placement routed, and it is the one drawn. The counts are from build/solve/gr_fa_1.json, summed over both rounds. The route counts include the routings of the windows that were tried while the nogood was sought.

| model | solves | infeasible | z3 calls | z3 rlimit | CP-SAT conflicts | CP-SAT branches |
| --- | --- | --- | --- | --- | --- | --- |
| place | 2 | 0 | 3 | 5,445,338 | 16,662 | 156,026 |
| route | 9 | 10 | 28 | 13,233,192 | 7,219 | 62,416 |
| compact | 2 | 0 | 4 | 794,072 | 10 | 452 |

`python -m grapl.build gr_fa_1` took 43.2 s of wall time (42.7 s of CPU) on one core, on 2026-12-20.

In that signoff run every drawn check of gr_fa_1 passed: drc, lvs (28 devices and 9 ports match, port order as the LEF's pins), pex (14.29 fF of wiring), lef (10.12 by 2.72 um, 9 pins), original and abutment.

The cut carry-bar fault (tests/faults/cut_coutb.patch) leaves out the li1 strap that reaches coutb's p-row drains, so the carry-bar node is cut in two. tests/test_fault_coutb.py, run on 2026-12-20 with the current generator, shows that the patched build differs from the clean one only in li1 of coutb, and in the signoff run of the same day the fault was caught by lvs and by the logic check.
