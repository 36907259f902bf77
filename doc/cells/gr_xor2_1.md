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
| XP1 | pfet_01v8 | p1 A VPWR | 0.42 | 0.15 | 1 | NOR pull-up only loads the gates of XN3 and XP5, and the arcs it sets (X fall with the other input low) are not the worst at either corner |
| XP2 | pfet_01v8 | nor B p1 | 0.42 | 0.15 | 1 | As XP1 |
| XN3 | nfet_01v8 | X nor VGND | 0.42 | 0.25 | 1 | Single device to the 10 fF load, already faster than the pull-up at ss, so minimum width |
| XN4 | nfet_01v8 | X B n1 | 0.42 | 0.25 | 1 | A-B stack falls in 225 ns (tt) and 8.4 us (ss), inside the rise delay, so a wider stack would only widen the ss imbalance |
| XN5 | nfet_01v8 | n1 A VGND | 0.42 | 0.25 | 1 | As XN4 |
| XP3 | pfet_01v8 | p2 A VPWR | 0.65 | 0.15 | 1 | Output pull-up sets the worst arc at both corners. At ss the pfet gives 0.36 nA at 0.65 um, 0.16 nA at 0.42 um and 0.41 nA at 1.0 um, so 0.65 um takes most of the gain at two thirds of the gate area |
| XP4 | pfet_01v8 | p2 B VPWR | 0.65 | 0.15 | 1 | As XP3 |
| XP5 | pfet_01v8 | X nor p2 | 0.65 | 0.15 | 1 | As XP3. Every pfet stays at l = 0.15 um because a longer pfet loses current (10.3 nA at l = 0.18 um against 36 nA at 0.15 um, tt, w = 0.65 um) |

The device currents above are at |Vgs| = |Vds| = 0.5 V from `python3 sim/size/run.py --devices` (2026-12-19). They explain most choices. A narrow nfet_01v8 at l = 0.15 um is very weak at 0.5 V, and far weaker still at ss -40 C, while l = 0.25 um lifts it by 4.6 times at tt and 39 times at ss. Beyond 0.25 um the gain flattens (1.02 nA at l = 0.30 um, ss) while the gate area grows.

No nfet_01v8_lvt is used. At 0.42 by 0.15 um it gives 47 nA (tt) and 0.54 nA (ss), so at ss it is weaker than the l = 0.25 um nfet_01v8. The nfets are also the stronger side at ss already, and every worst arc waits on a pfet.

Every device has one finger, because no device needs more width than one finger can give (0.65 um n and 1.0 um p). Note for layout that the n and p gates of one poly column differ in length (0.25 and 0.15 um).

With every nfet at l = 0.15 um and the widths unchanged (sim/size/candidates/gr_xor2_1_l015.spice, in the run below), the worst delay is 1.54 us at tt and 557 us at ss, and the rise/fall balance is 4.5 and 8.5.

## Why the 10-device form

The 12-device form (two input inverters and a complementary XOR stage) was sized by the same rules and run through the same bench (sim/size/candidates/gr_xor2_1_12t.spice). The NOR2 and AOI21 form is faster, draws less energy and leaks less, with two fewer devices.

| figure | 10 devices, tt | 12 devices, tt | 10 devices, ss | 12 devices, ss |
| --- | --- | --- | --- | --- |
| worst delay | 227 ns | 267 ns | 21.3 us | 21.8 us |
| rise/fall balance | 1.01 | 1.15 | 1.42 | 1.61 |
| energy per output transition | 1.52 fJ | 1.61 fJ | 1.49 fJ | 1.57 fJ |
| largest leakage | 5.79 pW | 9.28 pW | 25 fW | 31 fW |

## Figures at 0.5 V

These come from `python3 sim/size/run.py --arcs --hand`, run on 2026-12-19 with ngspice 45 on the schematic, beside the kit's sky130_fd_sc_hd__xor2_1 schematic read from the PDK. The models are libs.tech/combined. The output carries 10 fF. Each input is a straight ramp from 0 to 100 % in 20 ns at tt and 1 us at ss. Every single-input change is applied once in each direction from each state of the other input, and each vector is held for 4 us (tt) and 200 us (ss), or 100 us and 20 ms for the kit cell. Delay runs from the input's 50 % to the output's 50 %, and slew from 20 % to 80 %. Energy is 0.5 V times the charge drawn from VPWR over the hold, less the settled leakage over the same time. Leakage is the current from VPWR and VPB at the operating point of each input state.

| figure | gr_xor2_1, tt | kit xor2_1, tt | gr_xor2_1, ss | kit xor2_1, ss |
| --- | --- | --- | --- | --- |
| highest low level | 0.03 mV | 0.00 mV | 0.00 mV | 0.01 mV |
| lowest high level | 500.0 mV | 500.0 mV | 500.0 mV | 493.2 mV |
| settled within 10 % in the hold | yes | yes | yes | no, the rising arcs end at 0.26 to 0.31 V after 20 ms |
| worst delay | 227 ns | 5.18 us | 21.3 us | 18.9 ms |
| worst rise / worst fall delay | 227 / 225 ns | 5.18 / 2.44 us | 21.3 / 15.0 us | 18.9 / 5.1 ms |
| rise/fall balance | 1.01 | 2.12 | 1.42 | 3.68 |
| worst slew | 255 ns | 6.14 us | 25.4 us | not reached |
| energy per output transition | 1.52 fJ | 1.64 fJ | 1.49 fJ | 0.87 fJ, rises incomplete |
| energy per rise / fall | 2.80 / 0.24 fJ | 2.91 / 0.36 fJ | 2.76 / 0.22 fJ | 1.41 / 0.33 fJ |
| leakage, least to largest | 1.37 to 5.79 pW | 26 to 50 fW | 15 to 25 fW | 15 to 25 fW |

The settled levels come from an operating point in each input state, and both cells are within 10 % of the rails at both corners. The kit cell works at 0.5 V but its hvt pull-ups make it 23 times slower at tt. At ss -40 C it needs close to 20 ms for a rising output.

Delay of each arc:

| arc | side input | X | tt delay | tt slew | ss delay | ss slew |
| --- | --- | --- | --- | --- | --- | --- |
| A rise | B = 0 | rise | 226 ns | 243 ns | 21.1 us | 25.1 us |
| A fall | B = 0 | fall | 200 ns | 127 ns | 15.0 us | 5.1 us |
| B rise | A = 0 | rise | 227 ns | 247 ns | 21.2 us | 25.4 us |
| A rise | B = 1 | fall | 225 ns | 255 ns | 8.4 us | 9.6 us |
| B fall | A = 1 | rise | 207 ns | 243 ns | 20.8 us | 25.1 us |
| B rise | A = 1 | fall | 221 ns | 255 ns | 8.3 us | 9.6 us |
| A fall | B = 1 | rise | 214 ns | 247 ns | 21.3 us | 25.4 us |
| B fall | A = 0 | fall | 193 ns | 127 ns | 14.5 us | 5.1 us |

Leakage in each input state:

| A | B | tt | ss |
| --- | --- | --- | --- |
| 0 | 0 | 3.74 pW | 15 fW |
| 1 | 0 | 1.37 pW | 25 fW |
| 0 | 1 | 1.54 pW | 25 fW |
| 1 | 1 | 5.79 pW | 25 fW |

At tt the leakage is the channel current of the off pfets. At ss -40 C the channel current is smaller than the junction current that the models give a device with no drain and source area (BSIM4 uses a fixed saturation current of 1e-14 A when the area and perimeter are zero). Every schematic device here, and in the kit schematic, is such a device, so the ss leakage is about 10 fA per reverse-biased junction in both cells. The extracted netlist will replace it with the drawn areas. The schematic also has no diffusion capacitance, so the extracted delays will be somewhat longer.

## Checks on the figures

Two arcs have one stage only and were compared with hand figures from a DC run of the devices that drive them, taking C as the 10 fF load. The runner fails if any of these falls outside 0.7 to 1.4 times the hand figure.

| arc | corner | path | I at full drive | C·V/2/I | C·dV/I(V) | simulated |
| --- | --- | --- | --- | --- | --- | --- |
| A rise, B = 1, X fall | tt | XN4, XN5 | 14.1 nA | 177 ns | 185 ns | 225 ns |
| B fall, A = 1, X rise | tt | XP5, XP4 | 15.4 nA | 163 ns | 175 ns | 207 ns |
| A rise, B = 1, X fall | ss | XN4, XN5 | 0.370 nA | 6.76 us | 7.07 us | 8.42 us |
| B fall, A = 1, X rise | ss | XP5, XP4 | 0.148 nA | 16.9 us | 18.1 us | 20.8 us |

The simulation is 14 to 28 % slower than the hand figures. This is expected because the hand figures ignore the input ramp and the node's own capacitance. The 20 % to 80 % slews, worked the same way from the sweep, are 234 ns and 229 ns at tt against 255 ns and 243 ns simulated. The rising arcs draw 2.85 fJ (tt) and 2.78 fJ (ss) from VPWR, against the 2.50 fJ that charging 10 fF to 0.5 V takes. The leakage in state A = 0, B = 0 is the off current of XN1, XN2 and XP5 with 0.5 V across each, 3.74 pW at tt and 15.3 fW at ss, and the bench gives 3.74 pW and 15.3 fW. A rerun with the time step a quarter as long (`--refine 4`) moved the worst delays by under 1 %.

## Layout

The area and layout figures of this section are written from the generated layout, build/gds/gr_xor2_1.gds.
