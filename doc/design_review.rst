Design review
=============

This is the project's own table for the faults that the plan's review found (R1 to R13), the cases of the second review of the plan (S1 to S5), what building the cells turned up (B1 to B19), and the cases of the routing-room review (R18 to R22). Sign-off results quoted here come from ``signoff run`` of signoff/grapl.toml and signoff/primitives.toml in ``make test``, run on 2026-12-19. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A part that is not built yet is named with the part that will bring it. Runs named here are CI's ``make test`` unless the row says otherwise.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - nsdm over the lower half up to 1.36 um comes 0.035 um from the nsdm of the kit's tap cell, and the kit deck reports nsdm.1, nsdm.2 and psdm.2.
     - high
     - The row template uses the kit's row edges: nwell 1.305 to 2.91 um, nsdm -0.19 to 1.015 um, psdm 1.355 to 2.91 um (grapl/template.py).
     - ``signoff run signoff/grapl.toml``, check abutment, item rows_2.72um, which places gr_xor2_1 and gr_maj3_1 beside each other and three kit cells in every flip. It passes.
   * - R2
     - ORFS's repair steps resize and swap the five full adders, which share function and pins, so a style can vanish from the block.
     - high
     - Before the floorplan, block/dont_touch.tcl sets dont_touch on every gr\_ instance and every signal net, after joining their supply pins. Pin swapping, gate cloning, port buffering and the repair after CTS and global routing are off, and each cell has its own footprint (doc/block.md).
     - ``python -m grapl.blocknet final`` in ``make central`` and ``make block`` compares every gr\_ instance of the final netlist with the synthesised one, cell and net on each pin, and the DEF's other cells with taps, fill and decap. tests/test_blocknet.py: a resized instance, A and CIN swapped in either order, a lost, added or buffered instance and a placed kit cell each fail. In CI on a91c951 (2026-12-20) both blocks kept their 37 gr\_ instances, and signoff's routed item of central.toml and grapl.toml passed uses/gr\_fa\_1, gr\_ha\_1, gr\_maj3\_1 and gr\_xor2\_1 as now drawn, with lvs (620 devices) and drc (KLayout and Magic). The cells not drawn yet are its open items.
   * - R3
     - An all-lvt cell with lvtn to its edge beside a cell with lvtn 0.19 um inside leaves 0.19 um where lvtn.2 asks for 0.38 um.
     - medium
     - Every cell keeps lvtn 0.38 um inside both side edges (LVTN_SIDE, raised from 0.19 um by S3), which also covers this case.
     - Not built yet: no cell uses nfet_01v8_lvt, and the generator refuses one until it draws lvtn (tests/test_cell.py). Abutment will cover it once an lvt cell exists.
   * - R4
     - The study took its input slew from each cell's own table, and the kit cells have no 0.5 V table.
     - medium
     - One straight ramp per corner for every cell, 20 ns at tt and 1 us at ss.
     - Not built yet: comes with the study's delay bench (pending row grapl-study:delay). The sizing bench (sim/size/run.py) already drives every cell with these ramps.
   * - R5
     - Dropping a diffusion non-overlap merges two nets' diffusions, which DRC does not flag.
     - high
     - The fault drops the licon-to-gate constraint (licon.11) from the compaction model instead, which slides gates onto contacts (tests/faults/compact_licon_gate.patch).
     - tests/test_fault_compact.py shows that the patched build differs and puts a diffusion licon on poly. In signoff the fault is caught by lvs (entry compact_licon_gate_lvs). Its drc catch is open as a tool row (B2).
   * - R6
     - An nfet_01v8 pass node reaches only 0.22 V at tt, characterisation's 50 % measures never trigger, and ``make`` stops.
     - high
     - Settled levels are checked before arcs, and a failing cell gets Liberty without timing. S5 shows that CPL with cross-coupled pull-ups reaches full swing.
     - tests/test_char.py (test_level_band_at_each_rail, test_settle_band_over_last_quarter, test_output_that_never_settles_misses, test_missed_cell_has_no_arcs_and_keeps_capacitance_and_leakage, and test_weak_inverter_misses_and_skips_the_grid, a real ngspice run whose output misses its level). tests/test_liberty.py writes a cell that did not settle with no timing. gr_xor2_1 and gr_maj3_1 settle at both corners in ``make char`` on 2026-12-19. gr_fa_cpl_1 is not built yet.
   * - R7
     - Every carry-select sum passes through the kit's mux2_1, whose output is 0.24 V after 2 ms at ss -40 C.
     - medium
     - The multiplexer is built from gr_xor2_1 and gr_ha_1, and kit cells in the block are taps, fill, decap and ties only.
     - block/techmap.v maps each multiplexer onto two gr\_xor2\_1 and a gr\_ha\_1, and ``python -m grapl.blocknet synth`` fails a netlist with any kit cell but the tie (tests/test_blocknet.py, test_a_kit_logic_cell_fails). The block's 0.5 V run (``python -m grapl.blocksim``, in ``make central`` and ``make block``) drove the carry-select adder of gr\_fa\_1 through 37 vectors at tt\_025C\_0v50 and ss\_n40C\_0v50 on 2026-12-20, and every sum and carry settled to the RTL's value (reports/block.md).
   * - R8
     - Lowering the li1 enclosure of mcon or the 0.06 um met1 enclosure writes the same GDS, because minimum area stretches them back.
     - medium
     - The fault lowers the 0.03 um met1 enclosure on the sides that minimum area does not stretch (tests/faults/via_enclosure.patch).
     - ``signoff run signoff/primitives.toml``, check faults: caught by drc:grp_via_li1_met1/791_m1.4. tests/test_fault_via.py shows that only the stack's met1 changes.
   * - R9
     - z3 Optimize over coordinates, and a permutation model, did not finish on gr_fa_1's 14 p-devices.
     - high
     - The path model with successor and flip literals, z3 as cost-bounded satisfiability and CP-SAT with AddCircuit (grapl/place.py).
     - tests/test_place.py places gr_fa_1's 28 devices with both solvers within DEFAULT_BUDGET. The plan asked for the budget to come from gr_fa_cpl_1, which is not built yet.
   * - R10
     - A fixed 20 us step made the minimum-supply bisection measure the step.
     - high
     - Each vector must settle within 10 % of the rails and stay there within 2 ms, in one ngspice process per cell.
     - Not built yet: comes with the study (pending row grapl-study:minimum_supply).
   * - R11
     - Characterising eight cells takes about 18 minutes on 2 cores, over its budget.
     - medium
     - One ngspice process per cell and corner, and a budget of 19 minutes.
     - scripts/char_bench prints each cell and corner's time and transient count with one process and with the pool on two, and a forecast for the eight cells. CI prints the characterisation stage's time (build/stage-times.txt).
   * - R12
     - Building the last three cells after the first five pass needs two sign-off runs, about 77 minutes in one CI run.
     - medium
     - Two stages, central cells first.
     - signoff/central.toml lists the five central cells with grapl.toml's paths and its own [routed] (build/central/), and ``make test`` runs it whole before the other two sign-off runs, stopping there if it fails (2026-12-20). It ends in SIGNOFF OPEN: gr_fa_dpl_1's items, its routed item among them (no layout, row B13), and the compaction fault (B2) are pending rows. CI prints each stage's time.
   * - R13
     - signoff's routed check is needed once a configuration lists a row cell, and it wants a block that uses every listed row cell, so signoff/central.toml cannot pass with no block, and ``--only`` would leave a check out.
     - high
     - Stage 1 of ``make test`` builds the central block (``make central``) and runs central.toml whole with its own [routed]; stage 2 builds the full block (``make block``) and runs primitives.toml and grapl.toml.
     - CI on 21854cc (2026-12-20, 2 cores, 1417 s in all): stage central-block 405 s (synthesis, ORFS, extraction, the 0.5 V run at both corners and the Liberty comparison), signoff-central 46 s (SIGNOFF OPEN, routed open only for gr\_fa\_dpl\_1), block 378 s, signoff-grapl 94 s (SIGNOFF OPEN, routed open for the four cells not drawn).

Second review
-------------

These cases were found by reading the plan. Each was run at one corner or checked with one small layout. The figures of S1, S2 and S5 come from ``.venv/bin/python sim/review/run.py`` run on 2026-12-19, and those of S3 and S4 from ``signoff run tests/cases/review/lvtn.toml --only drc,abutment`` on each test cell on 2026-12-19 (benches in sim/review, write-up in reports/review_cases.md). The tests of the measurement code run in ``make unit``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The study counts only VPWR's energy. In a transmission-gate adder the ideal CIN source charges COUT's load (3.2 fJ per CIN rise at tt), and the ideal ramp makes the cell 3 to 4.6 times too fast. It held.
     - high
     - Every input of every cell is driven through the same static CMOS buffer, and the energy the cell takes through its inputs is counted.
     - Not built yet: the rule is in the study's pending rows (grapl-study:delay, grapl-study:energy).
   * - S2
     - The 20-device transmission-gate adder passes CIN to COUT, so its CIN pin capacitance depends on the load: 4.7 fF alone, 28.8 fF at the head of a four-bit chain. Liberty cannot state that. It held.
     - high
     - Restoring inverters on SUM and COUT (24 devices). The pin capacitance is then 1.8 fF in every setting.
     - Not built yet: the rule is in gr_fa_tg_1's pending rows.
   * - S3
     - lvtn 0.19 um inside the side edges comes 0.265 um from an abutted kit cell's hvtp, under lvtn.9's 0.38 um. It held, and neither deck that signoff runs sees it (B3).
     - medium
     - lvtn at least 0.38 um inside both side edges (LVTN_SIDE in grapl/template.py).
     - sim/review/lvtn_hvtp.py, run on the arrays that signoff's drc and abutment checks leave in build/signoff/review-lvtn-CELL, finds it and passes the fix. No cell uses lvt yet (pending row grapl-drc:lvtn.9).
   * - S4
     - lvtn with no vertical margin gives 0.11 um between mirrored rows, where lvtn.2 asks for 0.38 um. It held (KLayout's deck reports it).
     - medium
     - lvtn from 0.19 um above the bottom edge, so lvt gates start at 0.37 um (LVTN_BOTTOM).
     - signoff's abutment check on tests/cases/review/lvtn.toml reports lvtn.2 for the three test cells with lvtn from 0.055 um and passes the fixed one. No cell uses lvt yet.
   * - S5
     - The plan expects gr_fa_cpl_1 to miss the swing, and a cell in pending blocks every release. Without pull-ups the pass nodes reach 0.25 to 0.34 V at tt. With cross-coupled pfet_01v8 pull-ups every node is within 0.5 mV of the rails at both corners, so the miss is not inherent.
     - high
     - gr_fa_cpl_1 gets cross-coupled pfet_01v8 pull-ups (32 devices, pull-ups at least 0.42/0.15 um).
     - Not built yet: the rule is in gr_fa_cpl_1's pending rows.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - Every kit cell draws hvtp up to its top edge. With none in our cells, signoff's abutment check found hvtp.1 and hvtp.2 at the VPWR boundary between mirrored rows, where two kit cells' hvtp met corner to corner beside ours.
     - high
     - A full-width hvtp band of 0.38 um along the top edge, with our p gates hvtp.4 below it, so the p row ends at 2.16 um and holds at most 0.55 um with two gate-contact tracks (doc/generator.md).
     - ``signoff run signoff/grapl.toml``, check abutment, item rows_2.72um.
   * - B2
     - signoff counts a fault's new per-rule DRC items only when the clean run has no error item. While cells of the specification are unbuilt (four after gr_ha_1 and gr_fa_1), the compaction fault's licon.5 and licon.11 errors in gr_xor2_1 are not counted. The entry was added to signoff/central.toml too, where only gr_fa_dpl_1 is unbuilt, and ``signoff run signoff/central.toml`` on 2026-12-20 still did not count them, because gr_fa_dpl_1 has no layout.
     - medium
     - None in the project. The fault entry stays as the plan names it, in both configurations.
     - Pending rows grapl:faults:compact_licon_gate and central:faults:compact_licon_gate (tool). tests/test_fault_compact.py and grapl.toml's lvs entry stand in.
   * - B3
     - The KLayout deck has no lvtn.9 rule, and Magic's version compares lvt and hvt gates, not lvtn as drawn.
     - medium
     - None in signoff. Our own check is sim/review/lvtn_hvtp.py.
     - Pending row grapl-drc:lvtn.9 (tool), until an lvt cell exists and the check runs on it.
   * - B4
     - A check of each of the project's own tests against a planted bug in a copy found tests that could not fail. The tap and via stand-ins counted the labels of a one-label wire. The sizing run's extremes survived wrong picks, because every state had the same level and leakage. The lvtn.9 check's closest distance, the rule-table tolerance, the summed solver counts and the narrowest-placement choice were never compared with anything. pytest.approx's default absolute tolerance of 1e-12 let every leakage, charge and energy figure pass, and so hid a synthetic current wave that drew charge on a ramp before each edge. The review runner also ran the kit's decks on its own placements of kit cells.
     - high
     - Each test now asserts the whole result, with unequal values in both orders. The review cases 3 and 4 take their evidence from signoff runs. The tests named in the covered-by column compare figures under 1e-9 with abs=0, but the characteriser's own tests and the Liberty reader's still used the default tolerance, so the capacitance, leakage and energy of tests/test_char.py and tests/test_char_hand.py, and the reader's femto and pico figures in tests/test_liberty.py, passed at zero, half or double. B16 fixes them.
     - tests/test_magic.py (whole node sets, five cut-away wires), tests/test_size.py (test_analyse_reports_every_extreme, forward and reversed), sim/review/test_lvtn_closest.py, tests/test_rules.py (offsets of 2e-6 and 5e-7 um), tests/test_cell_counts.py (separate solves of gr_xor2_1 with its two infeasible routings, and forced widths in both orders), tests/test_review_config.py.
   * - B5
     - At ss -40 C and 0.5 V our cells leak 0.2 to 0.6 fW per state, and ngspice's default gmin of 1e-12 S per node carries more than that. With gmin 1e-15 the leakage of gr_xor2_1 read 3 to 5 times the figure at 1e-18, and signoff's arcs check, run at its default gmin, failed every ss leakage state.
     - high
     - The characterisation decks set gmin to 1e-18 (1e-18 and 1e-21 agree within 0.3 %), and signoff/grapl.toml sets the same in [spice] options for signoff's runs.
     - tests/test_char_hand.py compares one leakage state at each corner with the off currents of the devices that carry it. ``signoff run signoff/grapl.toml``, check arcs, items CELL/ss_n40C_0v50/leakage/STATE, which print the figure at the configured gmin and at 1e-15.
   * - B6
     - A cell whose gate contacts use only the lowest track drew its npc band from 0.745 to 1.115 um. The kit's cells draw npc from 0.975 to 1.345 um at their side edges (420 of the kit's 430 single-height cells), so beside nand2_1 or dfxtp_1 the two bands overlapped by 0.14 um, and signoff's abutment check reported 8 npc.1 errors on a one-contact inverter. gr_xor2_1 and gr_maj3_1 use both tracks and hid it.
     - medium
     - The npc band runs the full width from the lower of 0.975 um and the lowest gate licon less 0.1 um to the higher of 1.345 um and the highest gate licon plus 0.1 um. The build stops if the band comes within licon.4 of a diffusion licon.
     - ``signoff run tests/cases/cells/edge.toml --only drc,abutment`` on the inverter edge_inv (failed before the fix, passes after), tests/test_npc.py, and tests/test_review_config.py validating that configuration.
   * - B7
     - The LEF called a port an output when it touched diffusion, so an input that drives only a pass device's source came out as OUTPUT (tg_and2, a transmission-gate AND, had PIN A DIRECTION OUTPUT).
     - medium
     - Pin directions come from cells/functions.toml. A port that the function does not name, or a function pin with no port, stops the build.
     - tests/test_lef.py, on tests/cases/cells/tg_and2.spice.
   * - B8
     - The 28-device mirror adder, at the first cells' device sizes, did not route: none of the best 6 placements routed in the channel, because A, B, CIN and coutb all cross the middle columns and only two channel tracks could take a gate contact. A 16-device half adder routed only at the 22nd of 40 placements. The generator also caught an infeasible routing and moved on, so the drawn row was not a proved optimum.
     - high
     - Placement takes each routing proof as a nogood that both solvers see: the smallest window of columns whose own routing is infeasible is ruled out at any position and in both orientations (grapl/joint.py). Each net chooses among three channel runs in li1 or met1 and met1 over either row. The build fails on the placement model's last unsat answer, and nothing infeasible is dropped.
     - gr_fa_1 (23 sites) and gr_ha_1 (15 sites) pass drc, lvs, pex, lef, original, abutment, logic, liberty, arcs and rebuilt in ``signoff run signoff/grapl.toml`` on 2026-12-20. tests/test_joint.py checks that a nogood window is refused and no smaller one is. tests/test_cell_counts.py runs gr_xor2_1 with a restricted router, which draws the second row after one nogood, and with no met1, where the build fails on the last unsat placement.
   * - B9
     - Gate contacts could sit only on the router's channel tracks. The 1.61 um track can never take one under the hvtp band, a row wider than 0.42 um leaves only the 1.27 um track, and a column whose n and p gates differ needs its two poly pads 0.54 um apart where the grid gives 0.34 um.
     - high
     - Gate contacts and in-cell li1 sit anywhere the rules allow, between limits set by their own column's fingers: licon.14 above the n finger, and licon.9 plus psdm.5a (0.235 um) below the p finger. Only pins keep a point on the router's grid. The first signoff run caught the p-side limit.
     - tests/test_cell.py (every pin keeps a router-reachable grid point) and the drawn checks of all four cells in ``signoff run signoff/grapl.toml``.
   * - B10
     - The row template drew one n width and one p width per cell and refused a fingered device, so gr_fa_1's schematic (n 0.65, p 0.84) could not be drawn at its own sizes.
     - medium
     - Every finger is drawn at W/nf and L, and a device with nf > 1 becomes nf columns. A strip between columns of different widths steps where poly.7 and poly.4 allow (0.325 um between the gates) and breaks where they do not. A finger that no row can hold stops the build, naming the cell, the device and the limit.
     - tests/test_cell.py (nand2_mixed builds with a width step, inv_fingered builds, inv_too_wide is refused), and ``signoff run tests/cases/cells/generator.toml --only drc,lvs,pex,lef,original,abutment`` on the test cells.
   * - B11
     - A 21-column full adder with two-finger pull-ups (sim/size/candidates/gr_fa_1_pull.spice) needed 378,513 CP-SAT conflicts to place, against the budget of 60,000, and z3 had not confirmed it within 30 minutes.
     - medium
     - None yet. The placement budgets must be measured again for the larger cells (gr_fa_2, gr_fa_cpl_1) before they are built.
     - Not covered: found by one run, and the candidate was not chosen.
   * - B12
     - A 26-device DPL adder was 19 columns, because fingers paired only by equal gate net, and z3 spent its 60 M rlimit climbing from a bound that ignored forced breaks (plan review P3). With split-poly columns paired by a shared net alone it was 15 columns, because the carry pfets took the sum nfets of their gates. CP-SAT on one thread did not prove that row's optimum within 60,000 conflicts (``python -m grapl.build gr_fa_dpl_1`` on 2026-12-20), and in a probe z3 spent 600 M rlimit at bound 85 without proving it.
     - high
     - An n and a p finger on different gate nets share a split-poly column where both contacts fit (0.85 um of finger width in all, doc/generator.md). A p finger first takes an n finger that passes the same two nets on another gate (a transmission gate), else one of its own gate, and only then a split partner that shares one net. The adder is then 13 columns, the least its fingers allow. The model states a lower bound on the breaks (trail covers of each kind of column). z3 confirms CP-SAT's optimum by checking CP-SAT's row first, then proving the bound below. The 13-column row is placed and proved within the budget, which is now 150,000 CP-SAT conflicts and 60 M rlimit. Its placements after routing nogoods are harder: in ``python -m grapl.build gr_fa_dpl_1`` on 2026-12-20 the first two rows (costs 47 and 48) were proved and did not route, and the third was not proved within 150,000 conflicts.
     - tests/test_place.py::test_dpl_adder_within_budget (cost 47, 49,836 CP-SAT conflicts and 21,268,582 rlimit in 2 z3 calls, on 2026-12-20), the pairing tests (a transmission gate before a gate pair and a gate pair that shares a net first, each in both orders; a split pair needs a shared net and room), the trail-cover and floor tests, tests/test_solve.py (z3 takes the row it confirms, and searches on its own when the row breaks the model or costs more), tests/test_cell.py (split_pass: two contacts 0.49 um apart, pads 0.27 um tall), ``signoff run tests/cases/cells/generator.toml --only drc,lvs,pex,lef,original,abutment`` passing split_pass. gr_fa_dpl_1 now takes the second routing model, where placement asks for any row within the counts and proves no optimum: in ``python -m grapl.build gr_fa_dpl_1`` on 2026-12-20 every one of its 60 placements was answered, the largest within 155,878 CP-SAT conflicts and 181,034 rlimit (row B17).
   * - B13
     - The DPL adder does not route. A split-poly column fills all three li1 tracks at its x, so every other net must pass it in met1, and the adder has eight of them. In a probe on 2026-12-20 (the generator's loop with CP-SAT on three threads for every model) all 60 rows of the 13-column form were refused, each proof naming a window of one to three columns: 39 of the 60 windows held split-poly columns only, 16 held one or more, and 5, each a lone output inverter, held none. Earlier probes on the 15- and 19-column forms, with breaks alone as the cost or with the widest cut held to 5 or 6 nets, were refused in the same way. A 10-device DPL XOR (tests/cases/cells/dpl_xor2.spice) does not route with its two split columns in 60 rounds, and without them routed only at the 35th row, 14 sites wide. Later probes on the same day (one-off scripts with CP-SAT on eight threads and a time limit, not committed) asked whether a richer router would do. Pairing the carry devices by gate (both `x_n` fingers in one column, both `x` fingers in another) keeps 13 columns with six of them split. With that pairing the generator's loop refused its first 30 rows with today's router, with a router that also lets a terminal reach its run through an mcon and a met1 riser, and with one that also lets a net change level at up to two of its terminals. The refused windows included the two carry columns alone and a lone output inverter with four nets passing it. A grid model then gave each net any tree of li1 on the three tracks, met1 on the five levels and vias at any column, with connectivity as a flow and no pins to keep. Each gate pad could sit on any track within its reach, and at the end of its reach where no track lies within it. It proved each of the first three rows infeasible in the 13-column form as the generator pairs it (cost 47) and in the form paired by gate (cost 75), and one of three rows of the 19-column form with no split column, where the other two were undecided after 300 s. The same model routes the 10-device DPL XOR (dpl_xor2) at its first row within 11 s, where the generator refuses 60 rows, but with an empty column after every element the adder's first row was still undecided after 1,200 s. The model does not scale as it stands: on the rows that the generator routes, it found a routing for gr_xor2_1 and gr_maj3_1 within a second and none for gr_fa_1 within 300 s.
     - high
     - The second routing model (doc/generator.md, rows R18 to R22 below): li1 tracks and met1 rows on the router's grid, changes of level at any element, met1 jogs, poly straps and feed-through elements at breaks. The DPL XOR routes in it at its second row, 17 sites wide, and passes signoff's drawn checks. The adder does not fit its width budget yet (row B17). What follows is the first model as it was. The router gives each net one run on one of eight levels (three li1 tracks, three met1 tracks, met1 over each row), and the gate contacts of a split column cannot move. A router that changes level at any column might route the DPL XOR, which the grid model routes with no pins to keep, but it would not route the adder's first rows, which the grid model refuses. The adder needs more routing room than the template gives today. Candidates are empty columns where nets can change level, met1 between the five levels, and met2. In the grid model the adder's first row was undecided after 1,200 s with the empty columns and after 600 s with met2 on the same five levels, and met1 between the levels has not been tried. gr_fa_dpl_1 has its schematic, sizing and a placement within budget, but no layout. The transmission-gate and CPL adders are not tried yet.
     - tests/test_cell.py::test_a_dpl_xor_with_two_split_columns_routes, a listed miss of the first model (xfail, strict), and test_the_dpl_xor_routes_in_the_second_model. ``signoff run tests/cases/cells/generator.toml --only drc,lvs,pex,lef,original,abutment`` on 2026-12-20 passes dpl_xor2 (17 sites) and strap_tg2 (8 sites, with two poly straps) with the library cells. gr_fa_dpl_1's pending rows in grapl.toml and central.toml, with row B17.
   * - B14
     - signoff's routed check is needed once a configuration lists a row cell, and it wants a block that uses every listed row cell, so the central configuration cannot share grapl.toml's block.
     - medium
     - signoff/central.toml has its own [routed] (build/central/6_final.odb and .gds) for the central block of the plan's Block section.
     - ``make central`` writes build/central/6_final.odb and .gds, and central.toml's routed item passes for the four drawn central cells in CI on a91c951 (2026-12-20). Its item gr\_fa\_dpl\_1 stays open (pending row central:routed:gr\_fa\_dpl\_1) until that cell is drawn.
   * - B15
     - The plan's Cells section holds every cell symmetric in its inputs, so that no input-swap fault applies. gr_fa_dpl_1's function is, but its circuit is not: A drives two nfet gates and two pfet sources of the XOR stage and B the reverse, and on the schematic at tt A's pin capacitance is 5.67 fF rising and 3.10 fF falling against B's 2.50 and 4.45 fF (``sim/size/run.py --group dpl --arcs --second`` on 2026-12-20).
     - low
     - None in the project: the plan is not ours to change. An A-B swap in gr_fa_dpl_1's layout would keep its logic and move its pin capacitances, which lvs would still catch.
     - Pending row grapl-spec:input_symmetry.

   * - B16
     - A read of the characteriser's tests and of the central stage found checks that could not fail. pytest.approx kept its 1e-12 absolute tolerance on capacitance, leakage and energy figures of a few fF, fW and fJ (B4). The speed check was tested only with equal settle transitions, so taking the smallest, the first or the last would have passed. A [[corner]] entry with no name was loaded as "?". The inverter's pin capacitance was held anywhere from 0.2 to 5 fF. The LEF test compared counts of rectangles, where "DIRECTION" lines also counted as "RECT". ``signoff run signoff/central.toml`` reported rebuilt as N/A, so stage 1 never compared the views it builds.
     - medium
     - Every figure under 1e-9 in tests/ and sim/ is compared with abs=0, apart from one energy test of the sizing analysis whose zero energies keep an absolute tolerance of 1e-21 J. The speed test has unequal transitions in both orders. A corner with no name fails, naming the file and the entry. The inverter's pin capacitance is compared with the gate charge of its two devices plus its wiring (sim/size/char_hand.py), within 0.7 to 1.4. The LEF test reads every li1 rectangle of PIN and OBS and requires each li1 shape of the layout to lie inside one. signoff/central.toml has [[rebuilt]] entries for the LEF and Verilog of the four drawn central cells and for both Liberty files.
     - tests/test_planted.py applies a planted fault to a copy of the project for each repaired test (a factor of 2 in capacitance, leakage or energy, a unit slip of 1000 in the Liberty reader, a swapped sign, the smallest, first or last transition, a corner with no name, one li1 rectangle left out of the LEF) and requires that test to fail at its own assertion. Applied to a copy of the project as it was before (commit b460578), each of these patches but the nameless corner's, whose code was then the product's own, passed the tests as they were. ``signoff run signoff/central.toml --only rebuilt`` passes all 10 items (2026-12-20).
   * - B17
     - gr_fa_dpl_1 does not fit its width budget in the second routing model. ``python -m grapl.build gr_fa_dpl_1`` on 2026-12-20, with the budgets of cells/settings.toml, ended undecided after 60 rounds and 60 nogoods: 39 rows did not route, each giving a window nogood, and 21 routed but compacted to 37 to 42 sites against 27, each going back as a nogood of the whole row. Every placement kept the two spare levels, so placement with the counts alone was never asked and nothing is proved. The solves took 10,501,920 rlimit and 1,624,240 CP-SAT conflicts over 60 placements, 241,019,683 rlimit and 190,291 conflicts over 279 routings and 367 proofs of refusal, and 15,642,506 rlimit over 21 width proofs. The rows are wide because routing asks for any routing, which leaves vias, jogs and vertical pieces at most elements, and because placement takes rows with many breaks (four to nine in the probes), each of which adds two contacts and a feed-through element. In the drawn row of a probe with a 60-site budget (12 breaks, 44 sites), 51 elements stood 0.2 to 0.73 um apart, held mostly by m1.2 and li.3 between neighbouring elements. Breaks weigh most: routed again with the fewest vias, jogs and vertical pieces (CP-SAT on eight threads, 60 of them, not confirmed by z3), that row compacted to 41 sites instead of 44, and its devices alone (poly, diffusion and licons, with its 12 feed-through elements) to 31.
     - high
     - None yet. In probes on 2026-12-20 an objective of vias and jogs was not proved by CP-SAT within 2,000,000 conflicts on one routed row, and placements held to four breaks or fewer took up to 201,588 conflicts each, none of them routed when the probe was stopped, while a routed row with at most three breaks compacted to 42 sites. Candidates are a least width that counts the 0.54 um between neighbouring split columns' pads at one height, a routing objective that both solvers can prove, and placements that keep breaks few.
     - The build's error and build/solve/gr_fa_dpl_1.json, which it writes on failure. gr_fa_dpl_1's pending rows in grapl.toml and central.toml.
   * - B18
     - The first placed and routed block (ORFS on sky130hd, 2026-12-20) put the kit's tie cell conb_1 beside gr_fa_1, and its routed DRC in the KLayout deck reported npc.2 on an edge pair 0.255 um apart. conb_1 draws npc at its side edges from 0.905 to 1.345 um only, and 0.255 um in from them below that, while our full-width band reached the side edges from 0.745 um. signoff's abutment check had never placed conb_1, because its kit neighbours are nand2_1, dfxtp_1 and fill_1 unless ``library.abuts`` names others, and a list there replaces those three. With conb_1 alone in the list, ``signoff run signoff/central.toml --only abutment -v`` on 2026-12-20 found 16 npc.2 errors, in all four drawn cells (with the default neighbours the same run passed 84 junctions in 13 rows, and after the fix conb_1 alone gave 52 in 11 rows). A one-off KLayout probe of npc width and spacing on the same day (not committed) found the full-width band failing beside conb_1 and beside and2_0, whose npc stands 0.16 um in from its edge above 1.345 um.
     - high
     - The edge band (0.975 to 1.345 um) stays full width. Gate licons that reach past it, grown by 0.1 um, get an inner band that keeps npc.2 (0.27 um) from both side edges, so a kit npc standing d in from its edge is 0.27 um + d from ours (Cell generator, Row template). The compaction model holds the same margin as a constraint on every gate column whose licon's npc reaches past the edge band, so a row is packed to keep it, and a gate licon that would still need npc inside it stops the build with an error naming the cell. The constraint came after CI on c3f100d (2026-12-20): there the compaction fault's patched build, which drops licon.11, slid gr_fa_1's first gate licon into the margin, the build stopped, and signoff's faults check counted no catch. With the constraint gr_maj3_1 took another pad of the same cost for pin A, and its LEF and Liberty were written again. signoff/central.toml and signoff/grapl.toml name the default neighbours again in ``library.abuts``, with the kit cells that the block places beside ours: tapvpwrvgnd_1, fill_1 and conb_1.
     - tests/test_npc.py: a licon whose grown box meets the margin exactly passes and one 0.005 um inside it fails, at both side edges, below, above and just past the edge band; the two parts of the shape; licons in both orders; a licon that is empty, reversed, outside the cell or given without its x fails; the drawn npc of edge_inv and tg_and2 (first routing model) and strap_tg2 (second); a margin that edge_inv cannot keep stops its build; conb_1's npc as the kit draws it. ``signoff run signoff/central.toml --only drc,lvs,abutment,lef,original -v`` on 2026-12-20 passes drc, lvs, lef and original for the four drawn cells and item rows_2.72um of abutment (116 junctions in 15 rows, conb_1 among them), with gr_fa_dpl_1 open. ``signoff run tests/cases/cells/generator.toml --only drc,lvs,pex,lef,original,abutment`` on 2026-12-20 passes all six checks on the ten cells. The LEFs did not change. The probe found no npc error with the new shape beside any of the kit's 430 single-height cells. tests/test_compact.py holds a gate licon on the 0.93 um track 0.455 um from both edges, one inside the edge band at half of licon.2, and one 0.005 um past the band at either end at the margin again. The patched build of the four cells completes (4.14, 4.60, 5.98 and 9.20 um wide). The routed central block, rebuilt with these cells on 2026-12-20, passes drc (KLayout and Magic) and lvs in ``signoff run signoff/central.toml --only routed``.
   * - B19
     - gr_fa_1's and gr_ha_1's datasheets gave the schematic's figures without saying that the extracted cells are slower.
     - medium
     - Both datasheets and the README say whose figures each datasheet gives.
     - Both datasheets (Figures at 0.5 V) and the README (Cells).

Routing-room review
-------------------

These are the cases of the third turn of the plan's review, on the routing room for pass-transistor cells, with what the second routing model (doc/generator.md, "The second routing model") does about each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R18
     - The capacity count charged a net twice at its own column. A split column with gates A and B fills the three li1 tracks, and with six other nets passing the count saw eight nets against six met1 levels, yet A and B run through their own pads, so a routable row was refused.
     - high
     - At a gate column only the nets with a terminal on each side and none at the column are counted, against the levels its own gate contacts leave free (grapl/place.py, _room_constraints and room_faults, and grapl/route2.py, levels_left). A net on the column's diffusion has its terminal at that side.
     - tests/test_room.py: six nets pass a split column and a seventh fails it, a column and a gap over their limits found in both orders, the one-net contact and its port's pin, and the placement model against room_faults over every order and flip of four columns. tests/test_strap.py reads the nets crossing one cut of the drawn dpl_xor2 from its layout and finds the set that cut_counts gives.
   * - R19
     - met1 rows at 0.51 + 0.34k um sat 0.08 um off the li1 tracks at 0.93, 1.27 and 1.61 um, so each change of level cost a third level.
     - high
     - In the second model the li1 tracks are at 0.85, 1.19 and 1.53 um on the router's rows, and at one column at most one via stands on each pair of neighbouring met1 rows.
     - tests/test_route2.py (a net changes level at a crowded column, two gate pads beside a track, vias on neighbouring rows refused for one net and for two, the pin's access rows). dpl_xor2 in the second model passes drc and lvs in ``signoff run tests/cases/cells/generator.toml``. gr_fa_dpl_1 is not drawn (row B17), so its drc does not cover this yet.
   * - R20
     - The committed gr_fa_1 is no solution of the new levels, so a central cell could come out wider or unrouted.
     - high
     - The static CMOS cells keep the first model. Each cell names its model in cells/settings.toml.
     - tests/test_static_cells.py rebuilds gr_xor2_1, gr_maj3_1, gr_ha_1 and gr_fa_1 in the first model at 9, 11, 15 and 22 sites.
   * - R21
     - Width exists only after compaction, so no model answered "routable within 27 sites", and rounds or budgets running out had no stated meaning.
     - high
     - Placement holds the sum of least pitches within the cell's width budget, a routed row that compacts wider goes back as a nogood of the whole row, and the loop ends routed, proved or undecided, each named in the build's error (grapl/joint.py, Unroutable and Undecided). The build writes the solve counts of a failed loop too.
     - tests/test_room.py (a row one break over the budget refused and one at it kept, a loop whose rows are all refused ends undecided and never proved, a budget too narrow for any row is proved, the second model without a budget fails), tests/test_cell_counts.py (the first model's proved and undecided errors), and the build of gr_fa_dpl_1 in row B17.
   * - R22
     - Budgets were to be set from gr_fa_cpl_1, which has no schematic, and a budget from gr_fa_1 would stop the DPL adder on a spent budget.
     - high
     - cells/settings.toml holds each cell's largest measured solve of each model and a budget of three times it, rounded up to two significant figures, with a floor. grapl/settings.py refuses a budget off that rule, and scripts/budget_table prints the rows from a build's counts.
     - tests/test_settings.py (the rule at its rounding edges and floor, a budget one unit off in both directions, every garbled or missing entry), tests/test_static_cells.py (the four static cells' largest solves equal the table's measures).
