# Cell generator

A grapl cell is drawn from its schematic in four steps. Placement orders the transistors into gate columns, routing gives every net a run in the channel between the rows or in met1, compaction fixes the x of every column on the 0.005 um grid, and assembly draws the result on the row template. Placement and routing are asked as one question: the placement model takes every routing proof as a constraint, so the row drawn is the cheapest one that routes. Every model is built once as a solver-neutral description (grapl/model.py) and solved by z3 and by CP-SAT, on one thread with seed 1 and a budget of counts (z3 rlimit, CP-SAT conflicts). The two optimal costs must agree, and the layout is drawn from the z3 solution. An unsat answer at the last bound, an unknown answer, a spent budget or a disagreement stops the build with an error that names the cell, the model and the solver, and a rebuild writes the same bytes.

In the generator CP-SAT answers first and z3 confirms its optimum c from both sides: unsat at c - 1 and sat at c (`solve(..., confirm=True)`). That is the same pair of answers that ends z3's own rising search, and it takes two calls where the search took ten or more. For the sat side z3 first checks CP-SAT's own solution against z3's encoding of the model, and the layout is drawn from that solution once z3 accepts it. Finding a row of its own cost z3 far more than the proof below it. Where z3 refuses the solution, it searches on its own, and a claim it cannot confirm is a disagreement.

Since this change (2026-12-20) the drawn row is CP-SAT's. Every library cell was redrawn, at the same costs, and two came out narrower (Width, below).

## Row template

Cells are 2.72 um tall on the 0.46 um unithd site. The wells, implants and rails follow the kit's row convention, so that the cells abut the kit's taps and cells.

| layer | x | y (um) |
| --- | --- | --- |
| nwell | -0.19 to width + 0.19 | 1.305 to 2.91 |
| nsdm | 0 to width | -0.19 to 1.015 |
| psdm | 0 to width | 1.355 to 2.91 |
| hvtp | 0 to width | 2.34 to 2.72 |
| met1 rails, VGND and VPWR | 0 to width | -0.24 to 0.24, 2.48 to 2.96 |
| li1 rails | 0 to width | -0.085 to 0.085, 2.635 to 2.805 |
| n diffusion | per finger | 0.235 to 0.235 + W |
| p diffusion | per finger | 2.16 - W to 2.16 |
| n straps, p straps | per strip | 0.255 to 0.595, 1.87 to 2.295 |
| areaid.sc | 0 to width | 0 to 2.72 |

Every kit cell, the tap and fill cells included, draws hvtp from 1.25 um to its top edge. The plan had our cells draw none, and signoff's abutment check then found hvtp.1 and hvtp.2 errors at the VPWR boundary between mirrored rows, where the hvtp of two kit cells met corner to corner beside ours. We therefore draw a full-width hvtp band of minimum width (0.38 um) along the top edge and keep our pfet_01v8 gates hvtp.4 (0.18 um) below it, so the p diffusion ends at 2.16 um. No p gate lies under hvtp, so the pull-ups stay standard-Vt.

Each diffusion strip carries one licon, near its rail, under a vertical li1 strap. VGND and VPWR straps run on into the li1 rails, which are joined to the met1 rails by mcon at the 0.46 um pitch. One licon is enough at the currents of a 0.5 V cell. Each strap runs on to hold an mcon on the router's nearest grid row (0.51 um over the n row, 2.21 um over the p row), so that an output has a pin point at its rail side too.

The npc has two parts. An edge band covers 0.975 to 1.345 um over the full width. Every single-height kit cell that draws npc at its side edges (420 of the 430 in the kit's GDS, as tests/test_npc.py reads them) covers 0.975 to 1.345 um there, so the bands of abutted cells merge over at least 0.37 um and keep npc.1. Where a gate licon, grown by 0.1 um, reaches above or below the edge band, an inner band covers it, from npc.2 (0.27 um) inside the left edge to 0.27 um inside the right edge. Contacts on the 0.93 um track alone thus give an inner band from 0.745 to 1.345 um. Compaction keeps every such licon out of that margin, and the build stops if one would still need npc within 0.27 um of a side edge, or if the npc comes within licon.4 (0.09 um) of a diffusion licon.

The margin is there because a kit cell may draw npc outside the edge band anywhere from its side edge inwards. The tie cell conb_1 covers its edges from 0.905 to 1.345 um only, and below 0.905 um its npc stands 0.255 um in from both edges. Our npc used to be one full-width band, which with contacts on the 0.93 um track reached the side edge from 0.745 um. Beside conb_1 the two were then 0.255 um apart between 0.745 and 0.905 um, and the KLayout deck reported npc.2 in the routed DRC of the first placed and routed block (ORFS on sky130hd, 2026-12-20). With conb_1 among its neighbours, signoff's abutment check (`signoff run signoff/central.toml --only abutment -v`, 2026-12-20) found 16 npc.2 errors, in all four drawn cells. The inner band now keeps 0.27 um from the edge, so a kit npc that stands d in from its edge is 0.27 um + d from ours, and one that reaches the edge outside the band is exactly 0.27 um away. At their side edges, 60 of the kit's single-height cells draw npc beyond the band, from as low as 0.745 um (a2111oi_0) to as high as 1.715 um (and3b_1). A one-off KLayout probe on 2026-12-20 (not committed) put each of the four drawn cells beside each of the kit's 430 single-height cells, on both sides and in both x orientations, and ran npc width, space and notch checks at 0.27 um with the Euclidean metric. The new shape gave no error there, where the full-width band gave errors beside conb_1 in all four placements and beside and2_0 in two. Our npc only shrank, so no spacing from it to a kit neighbour's other layers got smaller.

Cells with nfet_01v8_lvt (none yet) must keep lvtn 0.38 um inside both side edges, so that an abutted kit cell's hvtp keeps lvtn.9, and start it 0.19 um or more above the bottom edge, so that a row mirrored about VGND keeps lvtn.2. The generator does not draw lvt rows yet.

## Devices at their own sizes

Every device is drawn at the W, L and nf of its schematic line. A device with nf > 1 becomes nf fingers of W / nf each, and every finger is a gate column of its own on the device's gate net; neighbouring fingers share their strip. A p finger and an n finger on one gate net share a column where a gate licon fits between them, and stand in columns of their own otherwise. The n and p gates of one column may differ in length, and the poly changes width under the pad between the rows.

A finger must fit its row, or the build stops with an error that names the cell, the device and the limit:

| row | least width | greatest width | set by |
| --- | --- | --- | --- |
| n | 0.42 um | 0.655 um | diff/tap.2 below, nsd.5a to the nsdm edge at 1.015 um above |
| p | 0.42 um | 0.675 um | diff/tap.2 below, diff/tap.8 to the nwell edge at 1.305 um above |

Neighbouring fingers of different widths may share a strip. The strip steps down at the narrower width, the wider finger keeps 0.25 um of full-width diffusion past its gate (poly.7), and the narrower gate keeps 0.075 um from the wider diffusion where its poly leaves its own (poly.4), so the two gates stand at least 0.325 um apart. Compaction sees the wider finger's full-width tail as a diffusion shape of its column, and the narrower gate's poly beyond its own diffusion as field poly that poly.4 holds off it. Only Magic's deck checks the step, and tests/cases/cells/nand2_mixed.spice (0.42 and 0.55 um pull-ups on one strip) passes it in tests/cases/cells/generator.toml.

## Split-poly columns

An n finger and a p finger on different gate nets may share one column, with the poly cut between the rows. Fingers are paired in schematic order. Each p finger first takes an n finger that passes the same two nets on another gate (a transmission gate, whose gates are complements), else an n finger of its own gate, preferring one that shares a diffusion net with it. Then each p finger left over takes the first n finger left over that has a diffusion net in common with it. Every split pair must fit its contacts (below). A pair saves a column, and the breaks that two single-finger columns force on their empty rows. The transmission-gate rule matters in the DPL adder, whose carry pfet gated by `x_n` would otherwise take the sum nfet of the same gate and leave four pass devices alone: with it the adder is 13 columns, the least its fingers allow, and without it 15.

Such a column needs two gate contacts one above the other. Their poly pads lie across the column, 0.33 um wide (licon.8a left and right) and 0.27 um tall (licon.8 above and below), which is the shortest pad, so the two licons need 0.48 um between them (poly.2 between the pads). The n contact sits as low as licon.14 lets it and the p contact as high as licon.9 with psd.5a lets it:

| fingers (n, p) | n licon | p licon | room |
| --- | --- | --- | --- |
| 0.42, 0.42 um | 0.93 um | 1.42 um | 0.49 um |
| 0.42, 0.43 um | 0.93 um | 1.41 um | 0.48 um |

The n and p finger widths may therefore add up to 0.85 um at most, and wider pairs stay in columns of their own. The contacts do not move with their nets' runs. The n gate reaches the lowest track or met1 over the n row, and the p gate the two upper tracks or met1 over the p row, so a split column fills all three li1 tracks at its x and every other net must pass it in met1. tests/cases/cells/split_pass.spice has one such column and passes signoff's drawn checks in tests/cases/cells/generator.toml. In the first routing model a DPL XOR with two of them (tests/cases/cells/dpl_xor2.spice) does not route, which stays in tests/test_cell.py as a listed miss, and the DPL adder, with eight of them in 13 columns, does not route either (the design review, rows B12 and B13). Cells like these take the second routing model (below).

## Gate contacts

A gate licon may sit anywhere in its column between two limits set by the column's own fingers:

| limit | rule | 0.42 um nfet, 0.55 um pfet |
| --- | --- | --- |
| above the n finger | licon.14 (0.19 um) from the licon, poly.4 (0.075 um) from the poly pad | 0.93 um |
| below the p finger | licon.9 (0.11 um) to the psdm, which encloses the p diffusion by psd.5a (0.125 um) | 1.29 um |

The upper limit is the wider of the two, so a gate contact under a 0.55 um pull-up stops 0.235 um below the p diffusion and the 1.61 um track is out of its reach. A row wider than 0.42 um raises the lower limit (a 0.65 um nfet puts it at 1.16 um). A column with one finger reaches the outer track on its open side. Compaction holds the same two rules against the diffusion of neighbouring columns, and licon.2 and poly.2 against their contacts and poly.

Each net's gate licons sit on its run's y where the column allows it, and as near to it as the limits allow otherwise, with a li1 bar from the licon to the run. li.5 wants 0.08 um of li1 past the licon on two opposite sides. A li1 run through the contact gives that left and right. Elsewhere compaction picks between a pad along the track (0.33 um wide) and the bar grown 0.08 um past the licon above and below (0.17 um wide), the second only where no other net's li1 comes within li.3 of it at that column. A pad that would face its own run closer than li.3 runs on into it, so the li1 of a net leaves no notch.

Gate contacts do not need the router's grid, and no longer sit only on the channel tracks: only pins do.

## Placement

A column is one poly line that gates a p finger, an n finger or both. Placement is a path through the columns with a successor literal for every ordered pair and a flip literal for each finger. Neighbouring columns share a diffusion strip where the facing nets are equal, and a break costs width. The cost is the number of breaks, then, as the tie-break, the largest number of nets crossing any cut between columns. z3 answers "cost at most k" for rising k, and CP-SAT solves the same path with AddCircuit. A row and its mirror image cost the same and route alike, so the first column is kept in the left half.

The model also states a lower bound on the breaks, which both solvers would otherwise have to prove. Neighbours with fingers in different rows always break, so a run without a break holds columns of one kind (both rows, p alone or n alone), and its fingers form one trail in each row they fill. Each kind thus needs at least as many runs as the trail cover of its fingers' graph (nets as nodes, fingers as edges: half the odd-degree nets of each connected part, or one), and the row has one break fewer than runs. The bound is 1 for gr_fa_1, which is its optimum.

## Placement and routing as one question

The generator asks for the best placement, and routes it. If both solvers prove that routing infeasible, the proof goes back into the placement model as a nogood, and placement is asked again. In the first routing model the row drawn is therefore the cheapest row that routes, and when no row routes the build stops on the placement model's last unsat answer, which names the number of nogoods it held (the second model's loop is below). No infeasible answer is passed over. Rounds are limited by count (60), never by time.

A nogood names a window of neighbouring columns, their flips, and the nets that enter the window from each side. It leaves out every row that holds the same window, at any position and in either orientation, with at least those nets reaching columns to its left and to its right. Such a row cannot route, because the window's own routing is a relaxation of the row's:

- the window holds its gate columns and strips, with the strips at its sides kept only for nets that are wired in any placement (gate nets, ports, and nets on both rows or on three finger sides or more);
- a net that reaches columns outside enters at the side as a terminal with no shapes, and a port that reaches outside may keep its pin there;
- a net on two finger sides of one row, one of them outside, is left out.

Adding columns or entering nets only adds constraints, so the window is found by bisection from each side, starting from the whole row, which is known to be refused. Each entering net is then dropped where the window stays refused without it, and a window of one column is tried in its other flips; where all are refused, its flips are left free. Each step is one routing solve by both solvers, and every answer counts in the route totals.

The placement model holds the nets that touch columns left and right of each cut exactly, in both directions, so that a nogood's condition on them cannot be escaped. Since nogoods only take rows away, each round's optimum is at least the last one, and z3 starts from it.

## Routing

After placement the cell is a row of elements: a contact column for every strip (two at a break) and a gate column for every poly line. Every net that needs wiring picks one option: a run on one of five levels, and for a port, a pin place. The levels are three channel tracks (0.93, 1.27 and 1.61 um) in li1 or in met1, and met1 over either row (0.51 and 2.21 um, on the router's grid rows next to the rails). A strap reaches a channel run with a li1 stub and a run over its own row with an mcon on the strap; a strap of the other row and a gate reach a run over a row with a li1 riser across the channel. A met1 run in the channel has an li1-to-met1 via at each terminal column.

An option fills li1 places (a track or a row's strap zone at a column) and met1 places. At most one net fills each place, with one pseudo-Boolean at-most-one constraint per place. The rails' straps fill their zones. The objective is the sum of these costs:

| item | cost |
| --- | --- |
| run on li1 | 0 |
| run on met1 in the channel | 8 |
| run on met1 over a row | 4, and 4 for each riser across the channel |
| crowded place: upright li1 of two nets facing each other across neighbouring columns at one place | 3 |

A crowded place holds the two columns li.3 apart instead of at their contact pitch, about 0.08 to 0.16 um of width, so the last term keeps the cell narrow.

An input's pin is a vertical li1 bar at one of its gate columns over two grid rows (0.51 and 0.85, 0.85 and 1.19, 1.19 and 1.53, or 1.87 and 2.21 um). An output's pin is the strap and stub at one of its contact columns, which must hold two whole mcons on the router's grid (y = 0.17 + 0.34k um). The pin's option names the grid row where the block's router reaches it, and that row's router pad (0.29 um square) keeps m1.2 from every met1 of ours: the option leaves out every met1 run within 0.4 um of it at that column. After routing, every other pin place that the routed cell leaves free (its li1 unfilled by other nets, its access clear of met1) is offered to compaction too.

### met1 left free

Our met1 lies on the three channel tracks and the two rows only, and the LEF lists it as OBS. Every pin keeps one grid point whose router pad is clear of our met1 by m1.2, and the pin label sits on it. Apart from that, the router's horizontal met1 tracks over a cell are free only in part. The table gives the share of each track's length with no met1 of ours within m1.2, for the cells built by `python -m grapl.build --out build/cases gr_xor2_1 gr_maj3_1 gr_ha_1 gr_fa_1` at commit f0afa33 (tracks at 0.17 and 2.55 um lie under the rails). The cells were redrawn on 2026-12-20 and the table was not measured again on the new rows:

| cell | 0.51 | 0.85 | 1.19 | 1.53 | 1.87 | 2.21 um |
| --- | --- | --- | --- | --- | --- | --- |
| gr_xor2_1 | 49 % | 28 % | 17 % | 15 % | 15 % | 66 % |
| gr_maj3_1 | 68 % | 47 % | 36 % | 46 % | 100 % | 100 % |
| gr_ha_1 | 76 % | 57 % | 38 % | 46 % | 54 % | 55 % |
| gr_fa_1 | 25 % | 28 % | 28 % | 28 % | 34 % | 42 % |

No track is free across the whole of gr_xor2_1 or gr_fa_1, so a block routes over them on met2 and above.

## The second routing model

Pass-transistor cells take their inputs on gates and on diffusion, and every split-poly column fills the three li1 tracks of the first model. The second model gives them more room. Each cell names its model in cells/settings.toml, so the choice is written down and never follows an unsat answer. The static CMOS cells keep the first model, and tests/test_static_cells.py rebuilds them at 9, 11, 15 and 22 sites.

| level | y (um) | layer |
| --- | --- | --- |
| channel tracks | 0.85, 1.19, 1.53 | li1 |
| router rows | 0.51, 0.85, 1.19, 1.53, 1.87, 2.21 | met1 |

Every level lies on the block router's grid, so a change from li1 to met1 at 0.85, 1.19 or 1.53 um is one mcon with no level lost beside it. A net runs from its leftmost to its rightmost held terminal, on one level in each gap between neighbouring elements, and may change level at any element: a contact column, a gate column, or the empty feed-through column that the second model puts at every break. Wherever a net has a terminal, a pin or a change of level, one vertical piece of li1 joins them all, with an mcon at each met1 level it meets. A change between two met1 rows at an element where the net has no terminal or pin may instead be a met1 jog, which fills every row between them at that element.

Two li1 pieces of different nets at one element conflict where their extents, each grown by half of li.3, overlap. The places of an element are therefore the grown lower ends of every piece that may stand there (straps, gate pads at each licon height they may take, pin bars and level crossings), and a piece fills every place within its grown extent. At most one net fills each li1 place and each met1 row at an element. Via pads on neighbouring met1 rows would be only 0.11 um apart (and their mcons 0.17 um, under ct.2's 0.19 um), so at one element at most one via stands on each pair of neighbouring rows. A pin is an li1 bar over two neighbouring router rows at one of the port's terminal columns, and the router's pad at its access row keeps every met1 row within 0.4 um clear at that column, as in the first model.

A gate contact may sit at either end of its reach or at any level between. Neighbouring split-poly columns whose gates in one row are on one net may be joined by a poly strap at the licons' height (0.93 um for the n gates of 0.42 um fingers, 1.42 um for the p gates), which keeps poly.4 from both columns' diffusion and poly.2 from their other pads. A gate joined to a neighbour that has a licon needs none of its own, and the net's run then ends at its last gate with a licon. grapl/route2.py builds the model, and grapl/cell2.py turns the routed row into shapes: each trunk and via pad is joined to the same net's shapes in the neighbouring elements through the band of its level, so compaction compares them only outside it.

Routing in the second model asks only for a routing, not the best one. With an objective of vias and jogs, CP-SAT had not proved the optimum of one routed row of the DPL adder within 2,000,000 conflicts (810 s, a probe on 2026-12-20), where the question without one is answered within a second.

### Placement in the second model

Placement asks for any row that holds three conditions, with no cost to prove, and z3 confirms CP-SAT's row against its own encoding. Each condition is necessary, so it refuses no row that routes.

- At a gate column, the nets with a terminal on each side of it and none at it number no more than the levels its own gate contacts leave free: 6 at a split-poly column, 7 or 8 at a column on one gate, depending on how many tracks its licon must fill. A net on the column's own diffusion has its terminal at that side. At a contact whose n and p straps are one net, the nets crossing it number no more than the six met1 rows, or four where that net is a port with no other column, whose pin's router pad takes two more rows. At a gap the nets crossing it number no more than the nine levels.
- A split-poly column whose two fingers pass the same two nets (a transmission gate) does not cross them. Its pads fill the three li1 tracks, so the two nets would have to swap rows in met1 at the column.
- The sum of least pitches fits the cell's width budget (width_sites in its settings). Gates of one run stand at least poly.2 apart, a break puts licon.11, a contact and licon.5c of diffusion on each side of difftap.3, and each edge takes the same to half of difftap.3. The budget gives the most breaks a row may have.

The first rows asked for keep two more levels free at every gate column than the counts ask (SPARE_LEVELS in grapl/joint.py), which routes far more often: in a probe on 2026-12-20 the DPL adder's first row asked this way routed, where the first 19 rows asked with the counts alone had not. Once no such row is left, placement is asked with the counts alone. A row that routes is compacted at once, and a row wider than the budget goes back to placement as a nogood of the whole row. The loop ends in one of three ways, each named in the build's error:

| end | when | error |
| --- | --- | --- |
| routed | a row routes within the budget | none |
| proved | placement with the counts alone is unsat | CELL: proved: no row within N sites routes, with the nogoods and the counts |
| undecided | 60 rounds, or a solver budget spent | CELL: undecided, with the rounds, the nogoods and the counts |

Undecided is never read as a proof. On failure the build still writes build/solve/CELL.json, with the result and the solve counts.

The split-poly pairing is a setting of the cell (split, true unless given), not yet a choice inside the placement model. gr_fa_dpl_1 without it is 19 columns with at least 7 breaks, and its least width with 6 or more breaks is over its 27 sites, so the counts alone refuse that form.

### Solver budgets

cells/settings.toml holds, for every cell and for each of its place, route and compact models, the largest single solve that a named build measured (z3 rlimit and CP-SAT conflicts) and the budget the build passes to the solvers. Each budget is three times its measure, rounded up to two significant figures, and never under 1,000,000 rlimit and 1,000 conflicts. grapl/settings.py refuses a table whose budgets differ from that rule, and tests/test_static_cells.py rebuilds the four static cells and compares their largest solves with the table. `.venv/bin/python scripts/budget_table` prints the rows from the build's solve counts.

## Compaction

Every element carries its shapes in local x. Every pair of shapes in two elements that a spacing rule binds gives one constraint, labelled with the rule's name: poly.2, licon.2, licon.11 (licon to gate), difftap.3 across a break, poly.4 (gate, field poly and poly pad to diffusion), licon.14 and licon.9 + psdm.5a (gate licon to diffusion), li.3, ct.2 and m1.2. Shapes of one net that a trunk joins are compared only where they stand out of the trunk. Shapes keep half a spacing from both cell edges, and a gate licon whose npc reaches past the edge band keeps that npc npc.2 from them (Row template).

Some shapes are variants that compaction chooses: a gate licon's pad along the track or upright, and every pin place, narrow on a grid line or 0.33 um wide within 0.08 um of one. Each variant's constraints hold only when it is taken, and exactly one place of each pin is taken. The width in sites is proved first, with every choice open. Then, with the choices of that answer held, a second model packs every column as far left as the rules allow (width, then the least sum of x), which is a far easier proof than both at once.

A met1 run of more than one column gives its via pads their area (m1.6), so a pad reaches only m1.5 past its mcon along the run.

## Width

| cell | first cells | f0afa33 | now | kit cell | sites | now / kit |
| --- | --- | --- | --- | --- | --- | --- |
| gr_xor2_1 | 11 | 10 | 9 | xor2_1 | 7 | 1.29 |
| gr_maj3_1 | 12 | 11 | 11 | maj3_1 | 8 | 1.38 |
| gr_ha_1 | does not route | 15 | 15 | ha_1 | 10 | 1.50 |
| gr_fa_1 | does not route | 23 | 22 | fa_1 | 16 | 1.38 |

The columns are in sites. "First cells" is the generator of the first cells (one width a row, gate contacts on the 0.93 and 1.27 um tracks, the best of six placements), "f0afa33" the one that asked placement and routing as one question, and "now" the same with z3 confirming CP-SAT's row, all from `python -m grapl.build` (now: `make cells` on 2026-12-20). The costs of every model are the same in the last two. The rows differ, and for gr_xor2_1 and gr_fa_1 the new row compacts one site narrower.

### Where gr_xor2_1 spends its width

This walk-through is of the 10-site row of commit f0afa33 and was not redone for the 9-site row.

The kit's xor2_1 is 3.22 um wide: gates of L = 0.15 um on an unbroken n run and a p row with one break, gate contacts at one height, and li1 drawn freely around them. Ours was 4.60 um. From left to right, with the rule or grid that sets each step (x of each column's centre, in um):

| from | to | step | set by |
| --- | --- | --- | --- |
| cell edge | nor strap, 0.28 | 0.28 | half of difftap.3 past the diffusion's end, which passes the licon by licon.5c |
| nor strap | B gate, 0.69 | 0.41 | B's pin on the grid line 0.69 (licon.11 alone gives 0.265) |
| B gate | VGND strap, 1.03 | 0.34 | li.3 between B's upright pad and the strap |
| VGND strap | A gate, 1.53 | 0.50 | A's wide pin within 0.08 um of the grid line 1.61 (licon.11 alone gives 0.265) |
| A gate | VPWR and nor strap, 1.95 | 0.42 | li.3 between A's pad along the track (0.33 um) and the strap |
| VPWR and nor strap | X strap, 2.51 | 0.56 | the break: difftap.3 between two diffusion ends |
| X strap | nor gate, 3.01 | 0.50 | li.3 between X's wide pin and the nor pad, both 0.33 um |
| nor gate | VGND and p2 strap, 3.275 | 0.265 | licon.11 from the 0.25 um nfet gate |
| VGND and p2 strap | A gate, 3.54 | 0.265 | licon.11 |
| A gate | VPWR strap, 3.755 | 0.215 | licon.11 from the 0.15 um pfet gate (this strap is in the p row only) |
| VPWR strap | B gate, 4.02 | 0.265 | poly.2 between the poly pads of A and B (0.48 from gate to gate) |
| B gate | X and p2 strap, 4.285 | 0.265 | licon.11 |
| X and p2 strap | cell edge | 0.28 | as on the left; 4.565 um, rounded up to 10 sites |

The nfets' L = 0.25 um (needed at 0.5 V) costs 0.05 um at every contacted n strip against the kit's 0.15 um. Pins on the router's grid cost 0.38 um here, li1 pads and pins beside straps 0.47 um more than the contact pitch, and the break 0.30 um more than a shared strip.
