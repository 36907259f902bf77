# Cell generator

A grapl cell is drawn from its schematic in four steps. Placement orders the transistors into gate columns, routing gives every net a track in the channel between the rows, compaction fixes the x of every column on the 0.005 um grid, and assembly draws the result on the row template. Placement, routing and compaction are each built once as a solver-neutral model (grapl/model.py) and solved by z3 and by CP-SAT. The two optimal costs must agree, and the layout is drawn from the z3 solution. An unsat answer at the last bound, an unknown answer, a spent budget or a disagreement stops the build with an error that names the cell, the model and the solver. Budgets are counts (z3 rlimit, CP-SAT conflicts), every solver runs on one thread with seed 1, and a rebuild writes the same bytes.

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
| n diffusion | per run | 0.235 to 0.235 + Wn |
| p diffusion | per run | 2.16 - Wp to 2.16 |
| areaid.sc | 0 to width | 0 to 2.72 |

Every kit cell, the tap and fill cells included, draws hvtp from 1.25 um to its top edge. The plan had our cells draw none, and signoff's abutment check then found hvtp.1 and hvtp.2 errors at the VPWR boundary between mirrored rows, where the hvtp of two kit cells met corner to corner beside ours. We therefore draw a full-width hvtp band of minimum width (0.38 um) along the top edge and keep our pfet_01v8 gates hvtp.4 (0.18 um) below it, so the p diffusion ends at 2.16 um. No p gate lies under hvtp, so the pull-ups stay standard-Vt.

Each diffusion strip carries one licon, near its rail, under a vertical li1 strap. VGND and VPWR straps run on into the li1 rails, which are joined to the met1 rails by mcon at the 0.46 um pitch. One licon is enough at the currents of a 0.5 V cell.

The channel between the straps holds three li1 tracks at 0.93, 1.27 and 1.61 um. A gate contact (poly pad, licon and a li1 pad lying along the track) can sit only on a track whose licon keeps licon.14 (0.19 um) from both diffusion rows. With Wn up to 0.42 um and Wp up to 0.55 um that is the lower two tracks. The npc is one full-width band that covers 0.975 to 1.345 um and every gate licon drawn by 0.1 um, so contacts on the 0.93 um track alone give 0.745 to 1.345 um, and the build stops if the band comes within licon.4 (0.09 um) of a diffusion licon. Every single-height kit cell that draws npc at its side edges (420 of the 430 in the kit's GDS, as tests/test_npc.py reads them) covers 0.975 to 1.345 um there, so the bands of abutted cells merge over at least 0.37 um and keep npc.1.

Cells with nfet_01v8_lvt (none yet) must keep lvtn 0.38 um inside both side edges, so that an abutted kit cell's hvtp keeps lvtn.9, and start it 0.19 um or more above the bottom edge, so that a row mirrored about VGND keeps lvtn.2. The generator does not draw lvt rows yet.

## Placement

A column is one poly line that gates a p finger, an n finger, or both when they share the gate net. Placement is a path through the columns with a successor literal for every ordered pair and a flip literal for each finger. Neighbouring columns share a diffusion strip where the facing nets are equal, and a break costs width. The cost is the number of breaks, then, as the tie-break, the largest number of nets crossing any cut between columns. z3 answers "cost at most k" for k = 0, 1, 2 and so on, and CP-SAT solves the same path with AddCircuit.

## Routing

After placement the cell is a row of elements: a contact column for every strip (two at a break) and a gate column for every poly line. Every net that needs wiring picks one option, which is a track for its horizontal trunk and a layer, together with a pin column for a port. The li1 places an option fills are its trunk, the stubs from its straps to the trunk, its gate pads and its pin. Two options conflict when they fill the same li1 or met1 place, and a stub or pin fills every track it comes within li.3 of.

Where li1 cannot serve, a trunk runs on met1 over the channel track, through li1-to-met1 stacks at its terminals (cost 2). A net whose straps all lie in one row can instead be joined by met1 over that row, through mcons on the straps (cost 1). Both sit one met1 space (m1.2) clear of the rails, and the LEF lists them as OBS. The objective is the sum of these costs.

An input's pin is a vertical li1 bar at one of its gate columns. An output's pin is the strap and stub at one of its contact columns. Either must hold two whole mcons on the router's li1 grid (y = 0.17 + 0.34k um), and compaction puts the pin column on the li1 x grid (0.23 + 0.46k um).

## Compaction

Every element carries its shapes in local x. Every pair of shapes in two elements that a spacing rule binds gives one constraint, labelled with the rule's name: poly.2, licon.2, licon.11 (licon to gate), difftap.3 across a break, poly.4, li.3, ct.2 and m1.2. Shapes of one net that a trunk joins are compared only where they stand out of the trunk. Shapes keep half a spacing from both cell edges. The objective is the width in sites, then the smallest sum of x, so every column packs as far left as the rules allow.
