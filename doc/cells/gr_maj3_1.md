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
| XN1 | nfet_01v8 | maj_n A n1 | 0.42 | 0.25 | 1 | At 0.42 um an l = 0.25 um nfet carries 31 nA (tt) and 0.90 nA (ss), where l = 0.15 um gives 6.8 nA and 0.023 nA. The maj_n fall is the fast half of every X rise, so minimum width |
| XN2 | nfet_01v8 | n1 B VGND | 0.42 | 0.25 | 1 | As XN1 |
| XN3 | nfet_01v8 | maj_n C n2 | 0.42 | 0.25 | 1 | As XN1 |
| XN4 | nfet_01v8 | n2 A VGND | 0.42 | 0.25 | 1 | As XN1 |
| XN5 | nfet_01v8 | n2 B VGND | 0.42 | 0.25 | 1 | As XN1 |
| XP1 | pfet_01v8 | maj_n A p1 | 0.65 | 0.15 | 1 | The maj_n rise through two pfets is the slow half of every X fall. At ss the pfet gives 0.36 nA at 0.65 um against 0.16 nA at 0.42 um and 0.41 nA at 1.0 um |
| XP2 | pfet_01v8 | p1 B VPWR | 0.65 | 0.15 | 1 | As XP1 |
| XP3 | pfet_01v8 | maj_n C p2 | 0.65 | 0.15 | 1 | As XP1 |
| XP4 | pfet_01v8 | p2 A VPWR | 0.65 | 0.15 | 1 | As XP1 |
| XP5 | pfet_01v8 | p2 B VPWR | 0.65 | 0.15 | 1 | As XP1 |
| XN6 | nfet_01v8 | X maj_n VGND | 0.42 | 0.25 | 1 | Output pull-down, the fast half of every X fall. At minimum width the rise and fall delays are within 5 % at both corners |
| XP6 | pfet_01v8 | X maj_n VPWR | 0.65 | 0.15 | 1 | Output pull-up into the 10 fF load, the slow half of every X rise at ss. Sized as the mirror pfets. A longer pfet loses current (10.3 nA at l = 0.18 um against 36 nA at 0.15 um, tt) |

The device currents are at |Vgs| = |Vds| = 0.5 V from `python3 sim/size/run.py --devices` (2026-12-19).

The two stages keep the cell balanced across corners. An X rise is a maj_n fall through nfets followed by an X rise through a pfet, and an X fall is a maj_n rise through pfets followed by an X fall through an nfet. Each arc therefore has one n stage and one p stage, and the ratio of p to n current, which moves by about three times between tt and ss -40 C, changes both edges alike.

No nfet_01v8_lvt is used. At 0.42 by 0.15 um it gives 47 nA (tt) and 0.54 nA (ss), so at ss it is weaker than the l = 0.25 um nfet_01v8, and the nfets are the stronger side at ss already.

The kit's sky130_fd_sc_hd__maj3_1 is a different form (14 devices, with a series pair for each two of the inputs). The mirror form here has 12 devices and at most two in series on any path.

Every device has one finger, because no device needs more width than one finger can give (0.65 um n and 1.0 um p). Note for layout that the n and p gates of one poly column differ in length (0.25 and 0.15 um).

## Figures at 0.5 V

These come from `python3 sim/size/run.py --arcs --hand`, run on 2026-12-19 with ngspice 45 on the schematic, beside the kit's sky130_fd_sc_hd__maj3_1 schematic read from the PDK. The models are libs.tech/combined. The output carries 10 fF. Each input is a straight ramp from 0 to 100 % in 20 ns at tt and 1 us at ss. Every single-input change is applied once in each direction from each state of the other inputs, which gives 12 arcs that switch X, and each vector is held for 4 us (tt) and 200 us (ss), or 100 us and 20 ms for the kit cell. Delay runs from the input's 50 % to the output's 50 %, and slew from 20 % to 80 %. Energy is 0.5 V times the charge drawn from VPWR over the hold, less the settled leakage over the same time. Leakage is the current from VPWR and VPB at the operating point of each input state.

| figure | gr_maj3_1, tt | kit maj3_1, tt | gr_maj3_1, ss | kit maj3_1, ss |
| --- | --- | --- | --- | --- |
| highest low level | 0.01 mV | 0.00 mV | 0.00 mV | 0.00 mV |
| lowest high level | 500.0 mV | 500.0 mV | 500.0 mV | 499.2 mV |
| settled within 10 % in the hold | yes | yes | yes | yes |
| worst delay | 190 ns | 3.15 us | 12.4 us | 11.2 ms |
| worst rise / worst fall delay | 181 / 190 ns | 2.64 / 3.15 us | 12.4 / 12.1 us | 6.20 / 11.2 ms |
| rise/fall balance | 1.05 | 1.19 | 1.02 | 1.80 |
| worst slew | 129 ns | 2.65 us | 12.9 us | 8.35 ms |
| energy per output transition | 1.66 fJ | 1.74 fJ | 1.61 fJ | 1.53 fJ |
| energy per rise / fall | 2.63 / 0.69 fJ | 2.72 / 0.76 fJ | 2.63 / 0.60 fJ | 2.63 / 0.42 fJ |
| leakage, least to largest | 2.50 to 7.33 pW | 28 to 53 fW | 15 to 31 fW | 20 to 40 fW |

Both cells settle within 10 % of the rails in every input state at both corners. The kit cell, with hvt pull-ups, is 17 times slower at tt and about 900 times slower at ss -40 C.

With every nfet at l = 0.15 um and the widths unchanged (sim/size/candidates/gr_maj3_1_l015.spice, same run), the worst delay is 686 ns at tt and 206 us at ss, 3.6 and 17 times the chosen sizing.

Delay of each arc:

| arc | side inputs | X | tt delay | tt slew | ss delay | ss slew |
| --- | --- | --- | --- | --- | --- | --- |
| A rise | B = 1, C = 0 | rise | 181 ns | 129 ns | 12.3 us | 12.9 us |
| A fall | B = 1, C = 0 | fall | 190 ns | 124 ns | 11.9 us | 4.8 us |
| A rise | B = 0, C = 1 | rise | 178 ns | 128 ns | 12.4 us | 12.9 us |
| A fall | B = 0, C = 1 | fall | 188 ns | 125 ns | 12.1 us | 4.8 us |
| B rise | A = 0, C = 1 | rise | 180 ns | 128 ns | 12.3 us | 12.9 us |
| B fall | A = 1, C = 0 | fall | 190 ns | 124 ns | 12.1 us | 4.8 us |
| C rise | A = 1, B = 0 | rise | 173 ns | 128 ns | 12.1 us | 12.9 us |
| C fall | A = 1, B = 0 | fall | 181 ns | 124 ns | 11.5 us | 4.8 us |
| B rise | A = 1, C = 0 | rise | 181 ns | 129 ns | 12.3 us | 12.9 us |
| C fall | A = 0, B = 1 | fall | 186 ns | 124 ns | 11.8 us | 4.8 us |
| C rise | A = 0, B = 1 | rise | 174 ns | 128 ns | 12.1 us | 12.9 us |
| B fall | A = 0, C = 1 | fall | 190 ns | 125 ns | 12.1 us | 4.8 us |

Leakage in each input state:

| A | B | C | tt | ss |
| --- | --- | --- | --- | --- |
| 0 | 0 | 0 | 3.70 pW | 15 fW |
| 1 | 0 | 0 | 3.75 pW | 25 fW |
| 0 | 1 | 0 | 3.74 pW | 15 fW |
| 1 | 1 | 0 | 6.24 pW | 31 fW |
| 0 | 0 | 1 | 3.77 pW | 30 fW |
| 1 | 0 | 1 | 7.33 pW | 16 fW |
| 0 | 1 | 1 | 6.44 pW | 25 fW |
| 1 | 1 | 1 | 2.50 pW | 16 fW |

At tt the leakage is the channel current of the off pfets. At ss -40 C it is set by the junction current that the models give a device with no drain and source area (BSIM4 uses a fixed saturation current of 1e-14 A when the area and perimeter are zero), about 10 fA per reverse-biased junction, in this cell and in the kit schematic alike. The extracted netlist will replace it with the drawn areas, and will add the diffusion capacitance that the schematic lacks.

## Checks on the figures

Every arc of this cell passes through two stages, so no single device sets a delay that a hand figure could check. The bench and its measurements are the ones used for gr_xor2_1, whose single-stage arcs, slews, energy and one leakage state agree with hand figures to within 28 % at both corners (see its datasheet). Here the rising arcs draw 2.63 fJ from VPWR against the 2.50 fJ that charging 10 fF to 0.5 V takes. A rerun with the time step a quarter as long (`--refine 4`) moved the worst delays by under 1 %.

## Layout

The area and layout figures of this section are written from the generated layout, build/gds/gr_maj3_1.gds.
