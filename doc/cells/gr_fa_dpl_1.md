# gr_fa_dpl_1

gr_fa_dpl_1 is the library's double pass-transistor logic (DPL) full adder for the 0.5 V rail, with 26 devices. Three inverters make the complements `a_n`, `b_n` and `cin_n` inside the cell. Eight pass devices make `x` = A ^ B and `x_n` = !(A ^ B), four more make `sumb` = !(x ^ CIN), and four make `coutb` = x ? cin_n : a_n, which is !COUT. Two inverters restore SUM from `sumb` and COUT from `coutb`.

Every pass node has one nfet and one pfet in parallel on each branch. In every input state exactly one nfet and one pfet of each node conduct and pass the same level, so the nfet carries the low level and the pfet the high level at full strength. This is what DPL adds to CPL (Performance comparison of CSL, CPL and DPL adders, section III), and at 0.5 V it is what lets a pass node settle on the rail without a restorer. Every nfet has l = 0.25 um and every pfet l = 0.15 um. Every pass device has one 0.42 um finger, and the inverters have one finger each.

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

The internal nodes follow from the inputs as below. The table was worked from the netlist device by device before any simulation, checking in each row that one nfet and one pfet of each pass node conduct and pass the same level. The settled levels under Figures at 0.5 V match it in every state at both corners.

| A | B | CIN | `x` | `x_n` | `sumb` | `coutb` | nfet and pfet that drive `x` (level passed) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 0 | 0 | 0 | 1 | 1 | 1 | XMNX2 (B), XMPX1 (A) |
| 1 | 0 | 0 | 1 | 0 | 0 | 1 | XMNX1 (b_n), XMPX1 (A) |
| 0 | 1 | 0 | 1 | 0 | 0 | 1 | XMNX2 (B), XMPX2 (a_n) |
| 1 | 1 | 0 | 0 | 1 | 1 | 0 | XMNX1 (b_n), XMPX2 (a_n) |
| 0 | 0 | 1 | 0 | 1 | 0 | 1 | XMNX2 (B), XMPX1 (A) |
| 1 | 0 | 1 | 1 | 0 | 1 | 0 | XMNX1 (b_n), XMPX1 (A) |
| 0 | 1 | 1 | 1 | 0 | 1 | 0 | XMNX2 (B), XMPX2 (a_n) |
| 1 | 1 | 1 | 0 | 1 | 0 | 0 | XMNX1 (b_n), XMPX2 (a_n) |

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

The function is symmetric in A, B and CIN, but the circuit is not. A gates the XOR stage's nfets and B its pfets, so the pins take different charge (see Checks on the schematic figures).

## Schematic

The schematic is cells/gr_fa_dpl_1.spice, and it is the LVS reference. Internal nets are `a_n`, `b_n` and `cin_n` (the input inverters' outputs), `x` and `x_n` (the XOR and XNOR of A and B), `sumb` (the sum's complement) and `coutb` (the carry's complement). A pass device's drain is the node it drives and its source the level it passes.

The pass devices are drawn in split-poly columns, each holding one nfet and one pfet pass device with different gates. That fits only when the n and p finger widths add up to at most 0.85 um, so every pass device is a 0.42 um finger. The device currents below are at |Vgs| = |Vds| = 0.5 V from `.venv/bin/python sim/size/run.py --devices` (2026-12-20).

| device | type | D G S | W (um) | L (um) | nf | reason at 0.5 V |
| --- | --- | --- | --- | --- | --- | --- |
| XMPI1 | pfet_01v8 | a_n A VPWR | 0.675 | 0.15 | 1 | The slowest arc at both corners (A fall with B = 1, CIN = 1) starts with this pull-up, and `a_n` then feeds the pass pfet XMPX2, so its rise is the first of three pfet stages. The widest single finger (0.65 um gives 36.2 nA at tt and 0.356 nA at ss, against 29.9 and 0.299 nA at 0.55 um) |
| XMNI1 | nfet_01v8 | a_n A VGND | 0.55 | 0.25 | 1 | In the models an l = 0.25 um nfet is strongest at w = 0.55 um, which gives 38.3 nA (tt) and 2.26 nA (ss), against 31.5 and 0.90 nA at 0.42 um and 27.9 and 1.46 nA at 0.65 um. Wider single fingers are weaker, which the candidates with 0.655 um nfets (gr_fa_dpl_1_in, gr_fa_dpl_1_inv) show |
| XMPI2 | pfet_01v8 | b_n B VPWR | 0.675 | 0.15 | 1 | As XMPI1. `b_n` gates XMPX2 and XMPX4 and is the source of XMNX1 and XMNX4 |
| XMNI2 | nfet_01v8 | b_n B VGND | 0.55 | 0.25 | 1 | As XMNI1 |
| XMPI3 | pfet_01v8 | cin_n CIN VPWR | 0.675 | 0.15 | 1 | As XMPI1. `cin_n` is the source of the carry stage's CIN branch (XMNC1, XMPC1), so it drives `coutb` directly in a ripple chain |
| XMNI3 | nfet_01v8 | cin_n CIN VGND | 0.55 | 0.25 | 1 | As XMNI1 |
| XMNX1 | nfet_01v8 | x A b_n | 0.42 | 0.25 | 1 | Passes the low level of `x` when A = 1, B = 1. One 0.42 um finger because of the split-poly column. At l = 0.15 um the nfet gives 6.8 nA (tt) and 0.023 nA (ss), so l stays 0.25 um |
| XMNX2 | nfet_01v8 | x a_n B | 0.42 | 0.25 | 1 | As XMNX1, for A = 0, B = 0 |
| XMPX1 | pfet_01v8 | x B A | 0.42 | 0.15 | 1 | Passes the high level of `x` when A = 1, B = 0. One finger gives 19.8 nA (tt) and 0.164 nA (ss). With XMPX1 to XMPX4 at nf = 2 (gr_fa_dpl_1_ppass2x) the worst delay of gr_fa_dpl_1_first falls by 9.5 % at tt and 15 % at ss, for four more columns, which we did not take (see Sizing) |
| XMPX2 | pfet_01v8 | x b_n a_n | 0.42 | 0.15 | 1 | As XMPX1, for A = 0, B = 1. It is the second stage of the slowest arc, where it passes the rising `a_n` to `x` |
| XMNX3 | nfet_01v8 | x_n A B | 0.42 | 0.25 | 1 | As XMNX1, for `x_n` low when A = 1, B = 0 |
| XMNX4 | nfet_01v8 | x_n a_n b_n | 0.42 | 0.25 | 1 | As XMNX1, for `x_n` low when A = 0, B = 1 |
| XMPX3 | pfet_01v8 | x_n B a_n | 0.42 | 0.15 | 1 | As XMPX1, for `x_n` high when A = 0, B = 0 |
| XMPX4 | pfet_01v8 | x_n b_n A | 0.42 | 0.15 | 1 | As XMPX1, for `x_n` high when A = 1, B = 1 |
| XMNS1 | nfet_01v8 | sumb x CIN | 0.42 | 0.25 | 1 | Passes the low level of `sumb` when `x` = 1, CIN = 0. Sized as XMNX1 |
| XMNS2 | nfet_01v8 | sumb x_n cin_n | 0.42 | 0.25 | 1 | As XMNS1, for `x` = 0, CIN = 1 |
| XMPS1 | pfet_01v8 | sumb CIN x_n | 0.42 | 0.15 | 1 | Passes the high level of `sumb` when `x` = 0, CIN = 0. With the four sum and carry pfets also at nf = 2 (gr_fa_dpl_1_ppass2) the cell is slower than with only the XOR stage widened (gr_fa_dpl_1_ppass2x). The wider XMPC1 and XMPC2 put twice the gate area on `x_n` and `x` |
| XMPS2 | pfet_01v8 | sumb cin_n x | 0.42 | 0.15 | 1 | As XMPS1, for `x` = 1, CIN = 1. It is the third stage of the slowest arc, where it passes the rising `x` to `sumb` |
| XMNC1 | nfet_01v8 | coutb x cin_n | 0.42 | 0.25 | 1 | With XMPC1 this is the CIN branch of the carry mux (`x` = 1). Sized as XMNX1 |
| XMNC2 | nfet_01v8 | coutb x_n a_n | 0.42 | 0.25 | 1 | With XMPC2 this is the A branch of the carry mux (`x` = 0). Sized as XMNX1 |
| XMPC1 | pfet_01v8 | coutb x_n cin_n | 0.42 | 0.15 | 1 | As XMPS1 |
| XMPC2 | pfet_01v8 | coutb x a_n | 0.42 | 0.15 | 1 | As XMPS1 |
| XMPO1 | pfet_01v8 | COUT coutb VPWR | 0.675 | 0.15 | 1 | Output pull-up into the 10 fF load, the widest single finger. COUT rises in at most 293 ns (tt) and 22.1 us (ss) |
| XMNO1 | nfet_01v8 | COUT coutb VGND | 0.55 | 0.25 | 1 | Output pull-down at the strongest nfet width (see XMNI1). COUT falls in at most 275 ns (tt) and 19.3 us (ss) |
| XMPO2 | pfet_01v8 | SUM sumb VPWR | 0.675 | 0.15 | 1 | As XMPO1. SUM rises in at most 268 ns (tt) and 25.5 us (ss) |
| XMNO2 | nfet_01v8 | SUM sumb VGND | 0.55 | 0.25 | 1 | The last stage of the slowest arc, which it ends 155 ns (tt) and 9.1 us (ss) after `sumb` crosses 50 %, because `sumb` rises slowly through two pass pfets. At 0.655 um (gr_fa_dpl_1_inv) the worst tt delay grows from 357 to 401 ns |

No lvt or hvt device is used. Note for layout that the n and p gates of one split-poly column differ in length (0.25 and 0.15 um), as in gr_fa_1.

## Device count

The review of one-bit full adders (A review of one-bit full adder designs in static and dynamic styles, section 2.4) gives its DPL adder 28 devices. Its figure did not survive in the text we hold, so which 28 it counts can't be read from it. We count 26 and every one is in the cell:

| group | devices |
| --- | --- |
| input inverters (`a_n`, `b_n`, `cin_n`) | 6 |
| XOR and XNOR of A and B | 8 |
| `sumb` | 4 |
| `coutb` | 4 |
| output inverters | 4 |
| total | 26 |

We make one polarity of the sum and of the carry and restore it with an inverter, and the complements of the inputs are made inside the cell, because the cell's pins are the kit's single-rail ones. A dual-rail DPL adder that gave SUM and COUT in both polarities would need eight more pass devices. The DPL paper (Performance comparison of CSL, CPL and DPL adders, section III) says that DPL needs no output buffers because its nodes swing fully. We keep them all the same, because an input would otherwise reach an output through pass devices, and Liberty holds one pin capacitance, which the load on the output would then change.

## Sizing

We started from every pass device at one finger and every inverter at gr_fa_1's sizes (pfets 0.55 by 0.15 um, nfets 0.42 by 0.25 um), which is gr_fa_dpl_1_first, and tried wider inverters and two-finger pass pfets where the waveforms showed the time going. All ran through the sizing bench in one run with the kit's fa_1 schematic:

```
.venv/bin/python sim/size/run.py --group dpl --arcs --second --jobs 4
```

| candidate | change from gr_fa_dpl_1_first | p / n fingers | gate area (sum of W·L) | worst delay, tt | worst delay, ss | energy per output transition, tt / ss | largest leakage, tt |
| --- | --- | --- | --- | --- | --- | --- | --- |
| gr_fa_dpl_1 | input and output inverters at p 0.675, n 0.55 um | 13 / 13 | 2.54 um² | 348 ns | 28.5 us | 1.75 / 1.72 fJ | 17.3 pW |
| gr_fa_dpl_1_first | none | 13 / 13 | 2.28 um² | 357 ns | 30.4 us | 1.70 / 1.68 fJ | 14.9 pW |
| gr_fa_dpl_1_in55 | input inverters at p 0.675, n 0.55 um | 13 / 13 | 2.44 um² | 345 ns | 29.2 us | 1.71 / 1.69 fJ | 16.5 pW |
| gr_fa_dpl_1_inv55 | output inverters at p 0.675, n 0.55 um | 13 / 13 | 2.38 um² | 360 ns | 29.7 us | 1.74 / 1.71 fJ | 15.7 pW |
| gr_fa_dpl_1_in | input inverters at p 0.675, n 0.655 um | 13 / 13 | 2.51 um² | 349 ns | 29.4 us | 1.72 / 1.69 fJ | 16.5 pW |
| gr_fa_dpl_1_inv | output inverters at p 0.675, n 0.655 um | 13 / 13 | 2.44 um² | 401 ns | 31.9 us | 1.76 / 1.73 fJ | 15.6 pW |
| gr_fa_dpl_1_ppass2x | XMPX1 to XMPX4 at w = 0.84 nf = 2 | 17 / 13 | 2.53 um² | 324 ns | 25.8 us | 1.73 / 1.71 fJ | 17.7 pW |
| gr_fa_dpl_1_ppass2 | all eight pass pfets at w = 0.84 nf = 2 | 21 / 13 | 2.79 um² | 336 ns | 28.1 us | 1.79 / 1.76 fJ | 20.6 pW |
| gr_fa_dpl_1_in_ppass2x | as gr_fa_dpl_1_in and gr_fa_dpl_1_ppass2x together | 17 / 13 | 2.77 um² | 313 ns | 24.6 us | 1.75 / 1.72 fJ | 19.3 pW |
| gr_fa_dpl_1_in_ppass2 | as gr_fa_dpl_1_in and gr_fa_dpl_1_ppass2 together | 21 / 13 | 3.02 um² | 328 ns | 26.8 us | 1.81 / 1.78 fJ | 22.2 pW |
| kit fa_1 | the kit's schematic, hvt pull-ups | 14 / 14 | 2.01 um² | 5.54 us | not reached in 20 ms | 1.73 fJ / not meaningful | 76.9 fW |

The candidates' netlists are in sim/size/candidates/. Each split-poly column holds one n and one p pass finger and each inverter takes one column, so the larger finger count is the least number of gate columns the cell can have. Every candidate settled within 0.07 mV of the rails at every node in every state, at both corners.

We kept every device at one finger and took the strongest single-finger inverters. Among the 13-column forms the chosen cell has the best ss delay, 6 % under gr_fa_dpl_1_first, and a tt delay within 1 % of the best (gr_fa_dpl_1_in55). Its outputs also switch faster, with a worst slew of 127 ns at tt and 12.8 us at ss against 145 ns and 14.6 us in the forms with gr_fa_1's output inverters, and the next cell's delay depends on that slew. The price is 11 % more gate area, 3 % more energy and 17 % more leakage at tt than the first form. A 0.65 um nfet carries less than a 0.55 um one at both corners, and less than a 0.42 um one at tt, so the 0.655 um forms (gr_fa_dpl_1_in, gr_fa_dpl_1_inv) are slower than the 0.55 um ones at both corners while adding more gate area.

Two-finger pass pfets in the XOR stage gain the most. gr_fa_dpl_1_in_ppass2x is 10 % faster at tt and 14 % faster at ss than the chosen cell, but it needs four more columns (31 % more), which we did not take, for the same reason as in gr_fa_1. Width is where our cells trail the kit's, and gr_fa_1 kept one finger against ss gains of 16 to 23 %. Widening the sum and carry pfets as well (the ppass2 forms) costs four further columns and is slower, and there XMPC1 and XMPC2 put twice the gate area on `x` and `x_n`. An extracted layout that lists the fingers as separate devices would also show less of the gain, because in the `--devices` run a w = 1.1 um, nf = 2 pfet carries 0.70 nA at ss where two separate 0.55 um fingers carry 0.60 nA.

Against gr_fa_1 in its own run of the same bench (its datasheet, 2026-12-20), the chosen cell is 13 % slower at both corners (348 ns against 308 ns at tt, 28.5 us against 25.2 us at ss), with one column fewer, 4 % less gate area, 3 % more energy per transition and 1.8 times the largest tt leakage.

## Figures at 0.5 V

These figures come from the schematic, cells/gr_fa_dpl_1.spice, beside the kit's sky130_fd_sc_hd__fa_1 schematic from libs.ref/sky130_fd_sc_hd/spice, in the run above on 2026-12-20 with ngspice 45 and the libs.tech/combined models. The conditions are those of gr_fa_1's datasheet. Each output carries 10 fF, each input is a straight ramp in 20 ns at tt and 1 us at ss, and every single-input change is applied once in each direction from each state of the other inputs (24 changes, 36 output edges). Each vector is held for 8 us (tt) and 400 us (ss), and for 100 us and 20 ms in the kit cell.

| figure | gr_fa_dpl_1, tt | kit fa_1, tt | gr_fa_dpl_1, ss | kit fa_1, ss |
| --- | --- | --- | --- | --- |
| highest low level, outputs | 0.01 mV | 0.00 mV | 0.00 mV | 0.00 mV |
| lowest high level, outputs | 500.0 mV | 500.0 mV | 500.0 mV | 499.2 mV |
| highest low level, internal nodes | 0.02 mV | | 0.00 mV | |
| lowest high level, internal nodes | 499.96 mV | | 499.98 mV | |
| settled within 10 % in the hold | yes | yes | yes | no, 6 SUM rises |
| worst delay | 348 ns | 5.54 us | 28.5 us | not reached in 20 ms |
| worst COUT rise / fall | 293 / 275 ns | 2.69 / 3.41 us | 22.1 / 19.3 us | 6.21 / 11.1 ms |
| worst SUM rise / fall | 268 / 348 ns | 5.54 / 4.03 us | 25.5 / 28.5 us | not reached / 16.2 ms |
| rise/fall balance | 1.19 | 1.37 | 1.12 | not reached |
| worst slew | 127 ns | 2.68 us | 12.8 us | not reached |
| energy per output transition | 1.75 fJ | 1.73 fJ | 1.72 fJ | not meaningful |
| energy per rise / fall | 2.05 / 1.45 fJ | 2.06 / 1.39 fJ | 2.03 / 1.42 fJ | not meaningful |
| leakage, least to largest | 9.29 to 17.3 pW | 64.9 to 76.9 fW | 76 to 106 fW | 43 to 50 fW |
| gate area (sum of W·L) | 2.54 um² | 2.01 um² | | |

Every node, the outputs and all four internal nodes, settles within 0.05 mV of its rail in every state at both corners, so the DPL pass network holds full swing at 0.5 V in the schematic. The kit cell's figures are those of gr_fa_1's datasheet, and this run gave them again.

The slowest arc at both corners is a SUM fall, A fall with B = 1 and CIN = 1. `a_n` rises through XMPI1, XMPX2 passes it to `x`, XMPS2 passes `x` to `sumb`, and then XMNO2 pulls SUM down. In the bench's waveforms `x` crosses 50 % 94 ns after the input (9.3 us at ss), `sumb` 193 ns after it (19.4 us) and SUM 348 ns after it (28.5 us). So the arc passes three pfet stages, two of them pass devices whose source is still rising, before the output nfet. The mirror adder's slowest arc passes two.

The ss leakage of both schematics is not the cell's own. As in gr_fa_1, the schematic devices have no drain and source areas, so each reverse-biased junction carries a fixed saturation current of about 10 fA. The tt leakage is the off pfets' channel current.

The energy per rise is under the 2.50 fJ that charging 10 fF to 0.5 V takes, because the changes that move COUT and SUM in opposite senses share their energy between the two. The changes that move SUM alone upward draw 2.67 to 3.12 fJ at tt and 2.65 to 3.10 fJ at ss.

Slowest arc of each output and edge (schematic):

| output | edge | tt arc | tt delay | ss arc | ss delay |
| --- | --- | --- | --- | --- | --- |
| COUT | rise | B rise, A = 0, CIN = 1 | 293 ns | B rise, A = 0, CIN = 1 | 22.1 us |
| COUT | fall | A fall, B = 0, CIN = 1 | 275 ns | A fall, B = 0, CIN = 1 | 19.3 us |
| SUM | rise | A fall, B = 0, CIN = 1 | 268 ns | A fall, B = 0, CIN = 1 | 25.5 us |
| SUM | fall | A fall, B = 1, CIN = 1 | 348 ns | A fall, B = 1, CIN = 1 | 28.5 us |

Settled levels in every input state at tt, in mV. The outputs are the operating point of each state. The internal nodes are the transient's value at the end of every hold in that state, and those agreed within 0.001 mV at each visit.

| A | B | CIN | COUT | SUM | `x` | `x_n` | `sumb` | `coutb` |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 0 | 0 | 0.009 | 0.009 | 0.008 | 499.971 | 499.963 | 499.985 |
| 1 | 0 | 0 | 0.009 | 500.000 | 499.986 | 0.004 | 0.004 | 499.987 |
| 0 | 1 | 0 | 0.009 | 500.000 | 499.971 | 0.016 | 0.004 | 500.000 |
| 1 | 1 | 0 | 500.000 | 0.009 | 0.023 | 499.985 | 499.978 | 0.020 |
| 0 | 0 | 1 | 0.009 | 500.000 | 0.004 | 499.966 | 0.020 | 499.973 |
| 1 | 0 | 1 | 500.000 | 0.009 | 499.986 | 0.008 | 499.978 | 0.009 |
| 0 | 1 | 1 | 500.000 | 0.009 | 499.966 | 0.023 | 499.958 | 0.016 |
| 1 | 1 | 1 | 500.000 | 500.000 | 0.016 | 499.986 | 0.016 | 0.012 |

Settled levels in every input state at ss, in mV, taken in the same way:

| A | B | CIN | COUT | SUM | `x` | `x_n` | `sumb` | `coutb` |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 0 | 0 | 0.000 | 0.000 | 0.001 | 499.980 | 499.975 | 499.985 |
| 1 | 0 | 0 | 0.000 | 499.999 | 499.995 | 0.001 | 0.001 | 499.989 |
| 0 | 1 | 0 | 0.000 | 499.999 | 499.990 | 0.002 | 0.001 | 499.989 |
| 1 | 1 | 0 | 499.999 | 0.000 | 0.002 | 499.991 | 499.986 | 0.002 |
| 0 | 0 | 1 | 0.000 | 500.000 | 0.001 | 499.987 | 0.002 | 499.987 |
| 1 | 0 | 1 | 499.999 | 0.000 | 499.991 | 0.001 | 499.986 | 0.002 |
| 0 | 1 | 1 | 499.999 | 0.000 | 499.983 | 0.002 | 499.978 | 0.002 |
| 1 | 1 | 1 | 499.999 | 499.999 | 0.002 | 499.995 | 0.002 | 0.002 |

Leakage in each input state (schematic):

| A | B | CIN | tt | ss |
| --- | --- | --- | --- | --- |
| 0 | 0 | 0 | 12.2 pW | 106.0 fW |
| 1 | 0 | 0 | 9.29 pW | 95.9 fW |
| 0 | 1 | 0 | 12.1 pW | 96.0 fW |
| 1 | 1 | 0 | 12.9 pW | 76.1 fW |
| 0 | 0 | 1 | 13.6 pW | 101.0 fW |
| 1 | 0 | 1 | 11.5 pW | 81.0 fW |
| 0 | 1 | 1 | 17.3 pW | 91.3 fW |
| 1 | 1 | 1 | 11.4 pW | 81.0 fW |

## Checks on the schematic figures

The bench's delay, slew, energy and leakage were compared with hand figures on gr_xor2_1 (see its datasheet). With `--second` the runner also characterises cells/gr_fa_dpl_1.spice with the characteriser's own deck at one grid point, and compares its slowest 20 % to 80 % output transition and the leakage of every state with the bench's. The runner fails if any ratio falls outside 0.95 to 1.05.

| figure | tt | ss |
| --- | --- | --- |
| worst slew, bench over characteriser | 1.0004 | 1.0004 |
| leakage in each of the 8 states, bench over characteriser | 1.0000 | 1.0000 |

The same runs give the pin capacitance, the charge into a pin over its own edges divided by 0.5 V, averaged over the settle sequence. Each input of this cell is also the source of pass devices, so a pin charges or discharges an internal node as well as gates. A is the source of the pfets XMPX1 and XMPX4, which pass a rising A at full strength, so A takes more charge on its rise. B is the source of the nfets XMNX2 and XMNX3 and CIN of XMNS1, which pass a falling input at full strength, so those take more on their fall. CIN, the input that a ripple chain waits on, is the lightest.

| pin | tt, rise / fall | ss, rise / fall |
| --- | --- | --- |
| A | 5.67 / 3.10 fF | 5.02 / 2.64 fF |
| B | 2.50 / 4.45 fF | 2.34 / 4.13 fF |
| CIN | 1.91 / 2.66 fF | 1.73 / 2.41 fF |

## Layout

There is no layout yet, so this datasheet has no extracted or Liberty figures, and gr_fa_dpl_1 has no LEF, Liberty entry or Verilog model. Its items in signoff/pending say so.

The generator makes 13 columns of the 26 devices, the least they allow. The five inverters pair by gate as usual, and every pass pair stands in a split-poly column with one 0.42 um nfet and one 0.42 um pfet: the four of the XOR stage, which share `x` or `x_n`, the two of the sum, which share `sumb`, and the carry's two transmission gates, which pass `cin_n` or `a_n` to `coutb`. Its best row costs 47, and `tests/test_place.py::test_dpl_adder_within_budget` places and proves it within the budget (49,836 CP-SAT conflicts and 21.3 M z3 rlimit on 2026-12-20).

The first routing model cannot draw it. In `python -m grapl.build gr_fa_dpl_1` on 2026-12-20 its first two rows (costs 47 and 48) did not route, and the third placement was not proved within 150,000 CP-SAT conflicts. A split-poly column fills all three li1 tracks at its x, because its two gate contacts sit one above the other at 0.93 and 1.42 um, and eight of the 13 columns are split (design review, rows B12 and B13).

Its settings (cells/settings.toml) take the second routing model, which the plan gives the pass-transistor adders, with a width budget of 27 sites, the width of the kit's 32-device fah_1. In it the cell routes but does not fit. `python -m grapl.build gr_fa_dpl_1` on 2026-12-20 ended undecided after 60 rounds: 39 rows did not route, and the 21 that routed compacted to 37 to 42 sites. Nothing is proved, so the cell may still fit with a better router or placement (design review, row B17). Until it is drawn, this datasheet has no width beside fa_1 (16 sites) and fah_1 (27 sites), and no extracted or Liberty figures. The kit's fa_1 is 7.36 x 2.72 um (16 sites, 20.02 um²).
