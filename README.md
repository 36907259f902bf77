# grapl

grapl is a SKY130 standard-cell library of adder cells sized for a 0.5 V rail, and the Python package that draws them. The kit's sky130_fd_sc_hd cells use pfet_01v8_hvt pull-ups sized for 1.8 V, and at 0.5 V and ss -40 C they stop switching. Our cells use pfet_01v8 pull-ups and nfet_01v8 pull-downs, sized per cell for 0.5 V, on the kit's 2.72 um unithd row so that they abut the kit's taps and cells.

Each cell starts from the transistor schematic in `cells/`. The package places its transistors, routes them on li1 and compacts the columns with z3 and OR-Tools CP-SAT, which must agree on every optimum, then writes GDS, a Magic view and LEF. `signoff` judges what is built.

## Set-up

```
make
make test
```

`make` builds the primitives (build/prim) and the cells (build/gds, build/mag, build/lef), extracts the cells with `signoff extract` (build/extracted), characterises them at both corners (build/char) and writes their Liberty and Verilog views (build/lib, build/verilog). It then places and routes the two adder blocks with ORFS (`make central` and `make block`, into build/central and build/block) and runs each routed block at 0.5 V in ngspice (doc/block.md). It makes a Python venv in `.venv` from `pyproject.toml` on its first run. `make test` runs the unit tests, then the same steps in two stages. The first builds the central block and runs a whole `signoff run` of `signoff/central.toml`, which judges the five central cells and their block first and stops the test there if it fails. The second builds the full block and runs `signoff/primitives.toml` and `signoff/grapl.toml`. Each stage's time goes to build/stage-times.txt. `make views` copies the built LEF, Liberty and Verilog over the committed ones after a change that moves them.

The tools come from the machine: Magic, Netgen, KLayout, ngspice, Yosys, OpenROAD, Icarus Verilog, the ORFS flow under `$FLOW_HOME` (platform sky130hd) and the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which this project needs and does not ship. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A run that ends in `SIGNOFF OPEN` has every failure listed in `signoff/pending`, and the items there are not signed off.

The Python packages are those the project imports: gdstk, z3-solver, ortools and numpy, with pytest for the tests. All are served by PyPI under these names.

## Cells

| cell | function | devices | size (um) | kit cell (um) |
| --- | --- | --- | --- | --- |
| gr_xor2_1 | X = A ^ B | 10 | 4.14 x 2.72 | sky130_fd_sc_hd__xor2_1, 3.22 x 2.72 |
| gr_maj3_1 | X = AB + BC + CA | 12 | 5.06 x 2.72 | sky130_fd_sc_hd__maj3_1, 3.68 x 2.72 |
| gr_ha_1 | COUT = AB, SUM = A ^ B | 14 | 6.90 x 2.72 | sky130_fd_sc_hd__ha_1, 4.60 x 2.72 |
| gr_fa_1 | COUT = AB + BC + CA (C = CIN), SUM = A ^ B ^ CIN | 28 | 10.12 x 2.72 | sky130_fd_sc_hd__fa_1, 7.36 x 2.72 |

The sizes are those of `make cells` on 2026-12-20. Our cells are 1.29 to 1.5 times as wide as the kit's. Every pin keeps a point on the router's grid, and some nets run on met1 over the channel or a row, so a block routes over our cells mostly on met2 and above (doc/generator.md). Each datasheet in doc/cells gives the figures at 0.5 V, of the extracted cell for gr_xor2_1 and gr_maj3_1 and of the schematic alone for gr_ha_1, gr_fa_1 and gr_fa_dpl_1.

gr_fa_dpl_1, the double pass-transistor adder, has its schematic and sizing (cells/gr_fa_dpl_1.spice, doc/cells/gr_fa_dpl_1.md) but no layout yet. In the generator's second routing model it routes, but every routed row so far compacts to 37 sites or more against its budget of 27, and the build ends undecided (doc/design_review.rst, rows B13 and B17). The other cells of the specification (gr_fa_2, gr_fa_tg_1, gr_fa_cpl_1) and the study are not built yet. The routed blocks hold the adders of the drawn cells only. Each has its rows in `signoff/pending`.

## Layout

| path | contents |
| --- | --- |
| grapl/ | rule table, layers, primitives (devices, vias, taps), .mag, LEF, Liberty and Verilog writers, schematic reader, the placement, routing (two models) and compaction models and their solver wrapper, each cell's generator settings, the row template and the cell generator, and for the blocks the instance checks (blocknet), the 0.5 V bench (blocksim) and the carry delay against Liberty (blocksta) |
| grapl/char/ | the characteriser: decks, the ngspice runner and the results it writes (doc/characterisation.md) |
| cells/ | cell schematics (the LVS reference), cells/functions.toml with each cell's Boolean function, cells/settings.toml with each cell's routing model, width budget and solver budgets, and cells/prim/ for the primitives |
| lef/, lib/, verilog/ | committed LEF, Liberty (one file per corner) and Verilog, held equal to build/ by `signoff run` |
| doc/ | datasheets (doc/cells), the generator and characterisation notes and the design review table |
| signoff/ | sign-off configurations, the locked corners and limits, and the pending list |
| block/ | the adders' RTL, the techmap onto our cells, the Yosys script, ORFS's config.mk, SDC and dont_touch step, and the Magic extraction of a routed block |
| benches/ | the input driver buf2, shared by the block's 0.5 V run and the study |
| sim/ | sizing and review benches |
| scripts/ | the CI stage timer, the block flow (scripts/block), the characterisation benchmark (scripts/char_bench) and the printer of settings rows from a build's solve counts (scripts/budget_table) |
| tests/ | unit tests; tests/cases holds our inputs, tests/faults the planted-fault patches |

The row template, the two routing models and the solver models are described in doc/generator.md, and the adder blocks in doc/block.md.
