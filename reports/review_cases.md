# Second review of the plan: five cases

A second reading of the plan raised five cases, none of them simulated at the time. Each was run here with the shortest bench or layout check that shows it. The benches, test-cell generator and runner are in sim/review, and the test-cell, lvtn.9 and sign-off inputs in tests/cases/review. The figures of cases 1, 2 and 5 come from `.venv/bin/python sim/review/run.py` on 2026-12-19, with ngspice 45, the combined models, `.option scale=1e-6 method=gear` and one thread per run. Cases 3 and 4 come from `signoff run` on the test cells, named in their sections. All circuits are schematics with estimated junction areas (0.29 um contacted diffusion per terminal) and no wiring, so the figures show the effects, not a cell's final numbers. The measurements, the lvtn.9 check and the test-cell generator have their own tests (`.venv/bin/python -m pytest -q sim/review/test_review.py`, 23 passed on 2026-12-19).

The transmission-gate adders are ours, drawn in sim/review/cells.spice. `fa_tg20` is the 20-transistor TG adder named in "A review of one-bit full adder designs in static and dynamic styles", section 2.5: inverters on A, B, CIN and P = A ^ B (8 devices) and six transmission gates (12 devices), with SUM = P ? CIN_N : CIN and COUT = P ? CIN : A. The paper's figure is lost from the text we hold, so this is the usual form with that device count. Every TG is nfet_01v8_lvt W 0.42 with pfet_01v8 W 0.84, and so is every inverter. `fa_tg24` is the fix: SUM_N = CIN ? P : P_N and COUT_N = P ? CIN_N : A_N, each followed by an inverter, 24 devices. Both adders were first run through all eight vectors (5 us each at tt), and every SUM and COUT level ended within 0.1 mV of its rail. The input buffer `buf2` is two static CMOS inverters (nfet_01v8 W 0.84, pfet_01v8 W 0.42) on their own supply.

## Case 1: energy and delay taken from the inputs

With A = 1 and B = 0, CIN was toggled by a 20 ns ramp at tt 25 C 0.5 V with 10 fF on COUT and on SUM, once from ideal sources and once with every input through `buf2`. Charge and energy are integrated per edge over 3 us, with the settled static current taken out.

| 20T adder | rise | fall | mean per transition |
| --- | --- | --- | --- |
| VPWR | -0.29 fC, -0.15 fJ | 7.15 fC, 3.58 fJ | 1.72 fJ |
| ideal CIN source | 7.32 fC, 3.22 fJ | -7.31 fC, -0.43 fJ | 1.39 fJ |
| buffer supply, buffered run | 7.96 fC, 3.98 fJ | 1.26 fC, 0.63 fJ | 2.31 fJ |

On the rising edge COUT is charged through the transmission gate by the CIN source alone (7.32 fC, more than the 5 fC of the load because internal nodes charge too), and VPWR takes back 0.29 fC. The study's figure, energy from VPWR, would be 1.72 fJ per transition, while the ideal sources supply 3.11 fJ in all, and the buffered run draws 4.05 fJ (VPWR 1.71, buffers 2.31, ramps 0.03). The case held. For `fa_tg24` the CIN source only charges gates (0.89 fC, returned on the fall), VPWR gives 3.93 fJ with ideal ramps, and the buffered total is 4.71 fJ.

The delay moves as well. The 20T adder's CIN to COUT delay is 78.6 ns (rise) and 69.0 ns (fall) with an ideal ramp, but 236.4 ns and 314.6 ns from the CIN pin when a buffer drives it (427.6 ns and 517.8 ns from the buffer's input), so the ideal ramp makes the cell 3.0 to 4.6 times faster than it is in use. CIN to SUM goes from 182.6 and 205.4 ns to 462.8 and 447.1 ns. For `fa_tg24` the same change is 245.4 and 223.5 ns to 287.0 and 273.6 ns. Two hand checks ran in the same deck: the ramp onto 10 fF gave 5.000 fC and 1.2625 fJ on the rise (C V = 5 fC, C V²/2 = 1.25 fJ), and the ramp through 10 Mohm onto 10 fF gave 69.48 ns on both edges (hand 69.48 ns).

## Case 2: four stages in a chain

Four stages with A = 1 and B = 0 were chained (CIN of each stage from COUT of the one before), with 10 fF on the last COUT and no load on SUM. The first CIN was driven by the 20 ns ramp and by `buf2`. A lone stage was run with COUT open, with 10 fF, and with its own measured pin capacitance as load, which is what a Liberty-based timer would use.

| figure (rise) | fa_tg20 | fa_tg24 |
| --- | --- | --- |
| CIN pin capacitance, alone, COUT open | 4.73 fF | 1.77 fF |
| CIN pin capacitance, alone, 10 fF on COUT | 14.73 fF | 1.77 fF |
| charge into the first CIN of the chain, ideal ramp | 14.42 fC (28.84 fF) | 0.89 fC (1.77 fF) |
| the same, driven by buf2 | 14.35 fC (28.70 fF) | 0.89 fC (1.78 fF) |
| stage delay alone, loaded by one pin | 44.8 ns | 181.7 ns |
| stage delays in the chain, ideal ramp | 45.1, 132.4, 180.2, 325.4 ns | 181.8, 207.3, 207.3, 271.5 ns |
| chain delay, ideal ramp | 683.1 ns | 867.9 ns |
| sum of lone-stage delays (three pin loads, one 10 fF) | 211.9 ns | 791.2 ns |
| chain delay from the CIN pin, driven by buf2 | 1076.8 ns | 909.5 ns |

The first CIN of the 20T chain takes six times its own pin capacitance, because the charge of every later stage and of the 10 fF load flows through it, and the chain is 3.2 times slower than the sum of its stages (3.4 times on the fall, 646.3 against 189.3 ns). No single pin capacitance and no table indexed by the stage's own load can describe this, so the case held. With restoring inverters (24 devices) the pin capacitance is 1.77 fF alone, loaded and in either chain, and the chain is within 10 % of the sum of its stages (6.5 % on the fall). The rest of the gap is input slew, since the lone stages were driven by a 20 ns ramp, and slew is what Liberty tables index.

## Case 3: lvtn 0.19 um inside the side edges beside kit hvtp

The test cells (sim/review/lvtn_layout.py, tests/cases/review/lvtn_cells.toml) are 1.38 um wide on the 2.72 um row template, with one nfet_01v8_lvt gate (L 0.15) and lvtn from 0.18 um around the gate. They draw the template's hvtp band (0.38 um at the top edge), and each has a LEF with its size and the unithd site but no pins. Each cell was signed off on its own, on 2026-12-19 with signoff 1.6c:

```
.venv/bin/python sim/review/lvtn_layout.py build/review/lvtn
signoff run tests/cases/review/lvtn.toml --only drc,abutment -D cell=CELL
$PYTHON_EXE sim/review/lvtn_hvtp.py build/signoff/review-lvtn-CELL/drc/placed.gds checked
$PYTHON_EXE sim/review/lvtn_hvtp.py build/signoff/review-lvtn-CELL/abutment/placed.gds checked
```

The drc check places the cell between two sky130_fd_sc_hd__tapvpwrvgnd_1 and runs the kit's KLayout deck and Magic's full rules. The abutment check builds five rows that share rails, in which the cell meets itself, kit taps, sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__nand2_1 and sky130_fd_sc_hd__fill_1 side by side and itself mirrored above and below, and runs both decks on the array. Each of these kit cells draws hvtp across its full width from y = 1.25 um to its top edge. signoff leaves both arrays in build/signoff/review-lvtn-CELL as drc/placed.gds and abutment/placed.gds, and our own lvtn.9 check (sim/review/lvtn_hvtp.py, 0.38 um Euclidean, no touching) was run on each of them.

| test cell | lvtn | signoff drc | signoff abutment | own lvtn.9, between taps | own lvtn.9, abutment array |
| --- | --- | --- | --- | --- | --- |
| rv_lvt_side019 | x 0.19 to 1.19, y 0.055 to 1.065 (device W 0.65) | pass | fail, lvtn.2 (case 4) | 4 edge pairs, 0.265 um | 44 edge pairs, 0.265 um |
| rv_lvt_side019_narrow | x 0.19 to 1.19, y 0.055 to 0.835 (W 0.42) | pass | fail, lvtn.2 (case 4) | clean, 0.456 um | clean, 0.456 um |
| rv_lvt_side038 | x 0.38 to 1.00, y 0.055 to 1.065 (W 0.65) | pass | fail, lvtn.2 (case 4) | clean, 0.423 um | clean, 0.423 um |
| rv_lvt_fixed | x 0.38 to 1.00, y 0.19 to 1.065 (W 0.515) | pass | pass, 15 side-by-side junctions in 5 rows | clean, 0.423 um | clean, 0.423 um |

The lvtn.9 columns give the number of edge pairs under 0.38 um and the closest lvtn-to-hvtp distance. Magic reported nothing in any of the eight arrays.

The case held for any n-device whose lvtn reaches above 0.92 um. The corner of our lvtn is then closer than 0.38 um to the corner of the neighbour's hvtp (0.265 um for a 0.65 um device), and neither signoff's drc nor its abutment check reports it. Neither deck has the rule on the drawn layers. The kit's KLayout deck (sky130A_mr.drc, lines 300 and 301) has only these two rules on lvtn width and spacing:

```
lvtn.width(0.38, euclidian).output("lvtn.1a", "lvtn.1a : min. lvtn width : 0.38um")
lvtn.space(0.38, euclidian).output("lvtn.2", "lvtn.2 : min. lvtn spacing : 0.38um")
```

Magic's lvtn.9 (sky130A.tech, lines 4284 to 4286, in nm) spaces lvt device types from hvt device types at 0.74 um, so it sees gates, not lvtn as drawn:

```
 spacing pfetlvt,nfetlvt,pdiodelvt,ndiodelvt scpfethvt,pfethvt,pdiodehvt,varactorhvt \
		740 touching_illegal \
		"Min. spacing between LVTN and HVTP < %d (lvtn.9)"
```

With lvtn 0.38 um inside both edges the closest approach is 0.423 um, and our check is clean beside every kit cell of both arrays.

This differs from the earlier run of this case in its layouts, not in its verdicts. The earlier run placed the cells with its own script beside kit taps and, in a second row, beside sky130_fd_sc_hd__inv_1, and ran both decks itself. That script is gone, because drc and abutment are signoff's checks. The neighbours are now the ones that signoff chooses (no inv_1), the figures are given per test cell and per array, and the edge-pair counts change with the arrays. Between taps the count is 4, where the earlier layout held 8 over its two rows. The closest distances (0.265, 0.456 and 0.423 um) are the same. The test cells also draw the hvtp band now, which the earlier ones left out. Without it, a first run that listed all four cells in one configuration reported hvtp.1 and hvtp.2 where kit hvtp met corner to corner across a shared VPWR rail, which is the reason the row template draws the band.

## Case 4: lvtn with no vertical margin in mirrored rows

The same runs give this case. In the abutment array each test cell sits twice over a copy of itself mirrored about a shared VGND rail, at the same x.

| test cell | lvtn bottom | signoff abutment (KLayout) | Magic |
| --- | --- | --- | --- |
| rv_lvt_side019 | 0.055 um | lvtn.2, 2 edge pairs, 0.11 um apart across VGND | clean |
| rv_lvt_side019_narrow | 0.055 um | lvtn.2, 2 edge pairs, 0.11 um | clean |
| rv_lvt_side038 | 0.055 um | lvtn.2, 2 edge pairs, 0.11 um | clean |
| rv_lvt_fixed | 0.19 um | pass | clean |

The case held. The two lvtn shapes face each other 0.11 um apart across the rail, and the KLayout deck reports lvtn.2 once for each of the two mirrored placements. Magic reports nothing, because its rules have none on lvtn as drawn. The four that it tags lvtn (lvtn.3a, lvtn.3b, lvtn.9 and lvtn.10) are all on device types. The fixed cell (lvtn from 0.19 um, gate from 0.37 um, lvtn 0.38 um inside the sides) passes abutment. Starting the gates at 0.37 um costs 0.135 um of n-device width against the kit's 0.235 um.

The earlier run of this case checked rv_lvt_side019 alone, mirrored at the same x and again one site (0.46 um) along, and found lvtn.2 at both. signoff's array mirrors a cell over itself only at the same x, so the offset placement was not run this time. It now shows lvtn.2 for all three cells whose lvtn starts at 0.055 um, where the earlier run tried only one of them.

## Case 5: CPL levels with and without pull-ups

The CPL adder (`fa_cpl26`) has input inverters for A_N, B_N and CIN_N (6 devices), twelve nfet_01v8_lvt W 0.84 pass devices making P = A ^ B, S = P ^ CIN and CO = P ? CIN : A with their complements, and four restoring inverters (nfet_01v8_lvt W 0.84 under pfet_01v8 W 0.42, so the switching point is low), 26 devices. `fa_cpl32` adds a cross-coupled pfet_01v8 pair on each of the three pass-node pairs, 32 devices. The eight vectors were applied in binary order, each held 2 ms (16 ms per run), with 10 fF on SUM and COUT. A level counts as settled when it stays within 5 mV of its end value for the last quarter of the hold. As a second simulation, vector 011 without pull-ups was solved as an operating point, and it differs from the held levels by less than 1 uV at tt and by 1.41 mV at ss.

| circuit | corner | weakest pass-node high (P, S, CO) | worst restoring-inverter output | slowest settling |
| --- | --- | --- | --- | --- |
| 26 devices, no pull-ups | tt 25 C | 0.342, 0.331, 0.254 V | COUT 0.459 V where 0 is due | 1113 us |
| 26 devices, no pull-ups | ss -40 C | 0.187, 0.175, 0.018 V | SUM 0.494 V, COUT 0.500 V where 0 is due | 871 us |
| pull-ups W 0.42 L 0.15 | tt 25 C | 0.500, 0.500, 0.500 V | within 0.01 mV of the rails | 1 us |
| pull-ups W 0.42 L 0.15 | ss -40 C | 0.500, 0.500, 0.500 V | within 0.12 mV of the rails | 83 us |

Without pull-ups the swing is missed at both corners, so the plan's expectation holds for the 26-device network. The pull-up sweep (W 0.42 um with L from 0.15 to 8 um, and L 0.15 um with W from 0.42 to 8 um) found every size from L 0.3 um down and every wider device within 10 % of the rails at both corners. Longer pull-ups fail at ss -40 C (at L 0.5 um P reaches only 0.262 V and COUT stays at 0.496 V where 0 is due), and L 8 um also fails at tt (P 0.412 V, not settled). The smallest passing size, W 0.42 um and L 0.15 um, gives a 32-device cell that meets the swing, so the expected miss did not hold for the cell with pull-ups.

## What the fixes ask of the parts not yet built

| part | rule |
| --- | --- |
| study benches | Count the energy drawn from every input source, or drive every input through one fixed static CMOS buffer and count its supply. Measure delay from the buffered pin as well as from the ramp. |
| gr_fa_tg_1 | Restoring inverters on SUM and COUT (24 devices), so that no input reaches an output through a pass gate. The plan's 20-device count changes. |
| gr_fa_cpl_1 | Cross-coupled pfet_01v8 pull-ups on the P, S and CO pass-node pairs, W 0.42 um and L 0.15 um or stronger (32 devices). |
| row template | lvtn at least 0.38 um inside both side edges and 0.19 um above the bottom edge, with lvt gates from 0.37 um. signoff's abutment check finds the bottom margin (lvtn.2), but neither deck checks lvtn against hvtp, so our own lvtn.9 check has to run on the abutment array of every lvt cell. |
