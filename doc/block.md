# Adder blocks

The block is where the cells meet a router. block/adders.v holds a 4-bit ripple-carry adder and a 4-bit carry-select adder over three generic cells, and two tops that instantiate them. Yosys maps the generic cells onto ours, ORFS places and routes the result on the sky130hd platform, and `signoff run` checks the routed GDS in its routed item. The kit's timing views are for 1.8 V, so the flow's timing is not a result; the block's behaviour and delay at 0.5 V come from our own ngspice run on the Magic extraction of the routed GDS.

## Adders

| generic cell | behaviour | grapl cells |
| --- | --- | --- |
| grapl_fa, STYLE "fa_1" | full adder | gr_fa_1 |
| grapl_fa, STYLE "xm" | full adder | two gr_xor2_1 for the sum, gr_maj3_1 for the carry |
| grapl_ha | half adder | gr_ha_1 |
| grapl_mux2 | x = a0 ^ (sel & (a0 ^ a1)) | gr_xor2_1 for a0 ^ a1, the COUT of gr_ha_1 for the AND, gr_xor2_1 again |

The styles of the full adders that are not drawn yet (fa_dpl_1, fa_2, fa_tg_1, fa_cpl_1) are in the techmap too. A ripple-carry adder chains four full adders (rca4). rca4_ha puts gr_ha_1 on bit 0 and has no carry-in. The carry-select adder (csa4) runs one chain with a carry-in of 0 and one with 1, and a multiplexer per sum bit and for the carry-out picks the result by the carry-in. The constant carry-ins are the only kit logic, two sky130_fd_sc_hd__conb_1 tie cells.

The multiplexer is ours because the kit's mux2_1 has hvt pull-ups, and at ss -40 C and 0.5 V its output was still at 0.24 V after 2 ms (design review, row R7).

Each adder has its own ports, named by a prefix, so that a bench can drive one at a time.

| prefix | adder | top |
| --- | --- | --- |
| fa_ | rca4 of gr_fa_1 | central, block |
| xm_ | rca4_ha of gr_xor2_1 and gr_maj3_1, gr_ha_1 on bit 0 | central, block |
| csfa_ | csa4 of gr_fa_1 | central, block |
| dpl_, csdpl_ | rca4 and csa4 of gr_fa_dpl_1 | central (dpl_ only) and block, under the define GR_FA_DPL_1 |
| fa2_, csfa2_, tg_, cstg_, cpl_, cscpl_ | rca4 and csa4 of gr_fa_2, gr_fa_tg_1 and gr_fa_cpl_1 | block, under GR_FA_2, GR_FA_TG_1 and GR_FA_CPL_1 |

scripts/block defines a cell's name once the cell is in the Makefile's cell list, so a style joins the block when it is drawn. Until then the two tops hold the same three adders, 37 grapl instances each (12 gr_fa_1, 16 gr_xor2_1, 6 gr_ha_1, 3 gr_maj3_1).

## Synthesis

block/synth.tcl reads our tt Liberty and the kit's, turns the generic cells into black boxes so that they keep their STYLE through elaboration, and maps them with block/techmap.v. After flattening, no generic or internal cell may be left, and hilomap puts the constants on conb_1. We do not run ABC, so no other kit cell can enter; the flow's DONT_USE_CELLS also holds the kit's fa, fah, ha, xor, xnor, maj3 and mux cells.

`python -m grapl.blocknet synth TOP` then counts the generic cells of the RTL (Yosys elaborates it on its own) and checks that the synthesised netlist holds exactly the grapl cells they call for and no kit cell but the tie.

## Place and route

`make central` and `make block` run scripts/block, which synthesises and then calls ORFS's own Makefile with block/config.mk, in a work folder of its own (build/TOP/orfs), and copies 6_final.odb, .gds, .v, .def and .spef to build/TOP. Our netlist replaces the flow's synthesis (SYNTH_NETLIST_FILES), and our built LEF and GDS and committed tt Liberty are added to the platform's.

Our slews at 0.5 V are about 100 times the kit's max_transition, and five full adders share function and pins, so repair steps would resize, swap or buffer them (design review, row R2). block/dont_touch.tcl runs before the floorplan and sets dont_touch on every gr_ instance and on every signal net. It joins their supply pins first, because global_connect skips a dont_touch instance. Pin swapping, gate cloning, port buffering and the repair after CTS and global routing are off, and the Liberty swaps only within a footprint, of which each cell has its own.

The SDC has a virtual clock of 10 us, far slower than any ripple at tt, and the largest slew index of the tt Liberty as its slew limit.

`python -m grapl.blocknet final TOP` compares the final netlist and DEF with the synthesised netlist. Every grapl instance must keep its cell and the net on each of its pins, none may be added, and the only other placed cells may be the ties, taps, fill and decap.

The central block took 45 s through synthesis and ORFS in CI on a91c951 (2026-12-20, 2 cores). Its figures are in reports/block.md.

## Sign-off

signoff/central.toml's [routed] names build/central and signoff/grapl.toml's build/block. The routed item checks that the block uses every listed row cell as it is now drawn, and runs DRC (KLayout and Magic) and LVS on the routed GDS. A listed cell with no layout is an error item, which stays on the pending list until the cell is drawn.

## The 0.5 V run

`make central` and `make block` go on to run each routed block at both corners. block/extract.tcl has Magic flatten the routed GDS and extract it with parasitic and coupling capacitance (no resistance) into build/TOP/sim/TOP.spice, and fails unless the extraction's ports are exactly the synthesised netlist's and the two supplies. `python -m grapl.blocksim TOP` then runs one ngspice process per corner, on one thread each, in build/TOP/sim/CORNER.

Every input pin is driven by buf2 (benches/buf2.spice, the study's driver) on a supply of its own, so the drivers' energy is not the block's, and each buf2 is fed by a straight ramp of 20 ns at tt_025C_0v50 and 1 us at ss_n40C_0v50. Every output carries 10 fF. One adder at a time takes its vectors while the others hold theirs.

| step | what |
| --- | --- |
| vectors | the longest carry ripple both ways (a = 1111, b = 0000, carry-in 0, 1, 0), for the carry-select adder also the ripple inside its chains (b[0] toggling with a = 1111), for xm_ the ripple from b[0], then 32 vectors from random.Random(1) |
| window | 10 us at tt, 1 ms at ss, per vector |
| model | block/adders.v in iverilog on the same vectors |
| right | every output's level at the end of the window within 10 % of vdd of the model's rail, in every adder |
| settled | every output's last 50 % crossing in the first half of the window, and at least one crossing where the model moves it |
| delay | from a changed input pin's 50 % crossing to the output's last 50 % crossing; the worst over the vectors, with its path |
| energy | from the block's VDD over the window, less its leakage (the mean current of the last 10 % of the window), averaged over the vectors |

A wrong or unsettled output, a missing node, a missing or garbled log or raw file and ngspice's own error each fail the run. ngspice runs with KLU and with chgtol and abstol far below their defaults, because the defaults let the step grow through a ripple and gave delays up to 39 % long at ss.

`python -m grapl.blocksta TOP` then times the carry of the gr_fa_1 ripple-carry adder (fa_ci to fa_co) in OpenSTA on the routed database, with the flow's extracted wires, our Liberty at each corner, the input slew that the bench measured at fa_ci (20 % to 80 %) and 10 fF. Each edge of the ngspice ripple must lie within 20 % of the Liberty sum of the same edge. That catches a factor of 2 at both corners. At ss the carry's Liberty rise and fall differ by 29 %, so a swapped edge fails there too; at tt they differ by 5 %, so it cannot.

reports/block.md holds the figures of the last committed run, written by `python -m grapl.blockreport`.
