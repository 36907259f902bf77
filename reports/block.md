# Adder blocks at 0.5 V

Written by `python -m grapl.blockreport` from the run named here: CI (.ci/run, make test) on a clean clone of commit 21854cc, 2026-12-20, 2 cores, with ngspice on one thread per corner. The block and its bench are described in doc/block.md. Each adder is driven alone through buf2 drivers, with 10 fF on every output, and every sum and carry is checked against block/adders.v in iverilog. The worst delay is from a block input pin to an output, and the energy is from the block's supply per applied vector, less its leakage.

## central

55 cells (37 of ours, 2 ties and 16 taps) and 143 fill cells, 692 um^2 of cells on a core of 1541 um^2 (44.9 % used), die 1848 um^2.

| adder | full adder | form | vectors | corner | worst delay | path | energy per addition |
| --- | --- | --- | --- | --- | --- | --- | --- |
| fa_ | gr_fa_1 | ripple-carry | 37 | tt_025C_0v50 | 1.99 us | fa_b[0] fall to fa_s[3] rise | 10.8 fJ |
| fa_ | gr_fa_1 | ripple-carry | 37 | ss_n40C_0v50 | 156.6 us | fa_b[0] fall to fa_s[3] rise | 10.2 fJ |
| xm_ | gr_xor2_1, gr_maj3_1, gr_ha_1 on bit 0 | ripple-carry | 35 | tt_025C_0v50 | 1.33 us | xm_b[0] rise to xm_s[3] fall | 11.2 fJ |
| xm_ | gr_xor2_1, gr_maj3_1, gr_ha_1 on bit 0 | ripple-carry | 35 | ss_n40C_0v50 | 98.7 us | xm_a[0] rise to xm_s[3] rise | 11.1 fJ |
| csfa_ | gr_fa_1 | carry-select | 37 | tt_025C_0v50 | 2.72 us | csfa_b[2] rise to csfa_co fall | 41.8 fJ |
| csfa_ | gr_fa_1 | carry-select | 37 | ss_n40C_0v50 | 206.5 us | csfa_a[2] fall to csfa_co fall | 40.4 fJ |

The carry ripple of fa_ against the sum of its cells' Liberty delays (OpenSTA on the routed database with the flow's extracted wires, the bench's input slew and 10 fF), tolerance 20 %:

| corner | arc | ngspice | Liberty sum | ratio | |
| --- | --- | --- | --- | --- | --- |
| tt_025C_0v50 | fa_ci fall to fa_co | 1.76 us | 1.63 us | 1.078 | within |
| tt_025C_0v50 | fa_ci rise to fa_co | 1.67 us | 1.56 us | 1.073 | within |
| ss_n40C_0v50 | fa_ci fall to fa_co | 139.0 us | 131.8 us | 1.054 | within |
| ss_n40C_0v50 | fa_ci rise to fa_co | 116.5 us | 102.0 us | 1.142 | within |

## block

55 cells (37 of ours, 2 ties and 16 taps) and 143 fill cells, 692 um^2 of cells on a core of 1541 um^2 (44.9 % used), die 1848 um^2.

| adder | full adder | form | vectors | corner | worst delay | path | energy per addition |
| --- | --- | --- | --- | --- | --- | --- | --- |
| fa_ | gr_fa_1 | ripple-carry | 37 | tt_025C_0v50 | 1.99 us | fa_b[0] fall to fa_s[3] rise | 10.8 fJ |
| fa_ | gr_fa_1 | ripple-carry | 37 | ss_n40C_0v50 | 156.6 us | fa_b[0] fall to fa_s[3] rise | 10.2 fJ |
| csfa_ | gr_fa_1 | carry-select | 37 | tt_025C_0v50 | 2.72 us | csfa_b[2] rise to csfa_co fall | 41.7 fJ |
| csfa_ | gr_fa_1 | carry-select | 37 | ss_n40C_0v50 | 206.4 us | csfa_a[2] fall to csfa_co fall | 40.4 fJ |
| xm_ | gr_xor2_1, gr_maj3_1, gr_ha_1 on bit 0 | ripple-carry | 35 | tt_025C_0v50 | 1.33 us | xm_b[0] rise to xm_s[3] fall | 11.2 fJ |
| xm_ | gr_xor2_1, gr_maj3_1, gr_ha_1 on bit 0 | ripple-carry | 35 | ss_n40C_0v50 | 98.6 us | xm_a[0] rise to xm_s[3] rise | 11.1 fJ |

The carry ripple of fa_ against the sum of its cells' Liberty delays (OpenSTA on the routed database with the flow's extracted wires, the bench's input slew and 10 fF), tolerance 20 %:

| corner | arc | ngspice | Liberty sum | ratio | |
| --- | --- | --- | --- | --- | --- |
| tt_025C_0v50 | fa_ci fall to fa_co | 1.76 us | 1.63 us | 1.078 | within |
| tt_025C_0v50 | fa_ci rise to fa_co | 1.67 us | 1.56 us | 1.073 | within |
| ss_n40C_0v50 | fa_ci fall to fa_co | 139.0 us | 131.8 us | 1.054 | within |
| ss_n40C_0v50 | fa_ci rise to fa_co | 116.5 us | 102.0 us | 1.142 | within |

No adder of gr_fa_2, gr_fa_cpl_1, gr_fa_dpl_1, gr_fa_tg_1 is in build/block, because those cells are not drawn yet (signoff/pending).

## Ripple-carry against carry-select

Worst delay in build/block:

| full adder | ripple-carry, tt | carry-select, tt | ripple-carry, ss | carry-select, ss |
| --- | --- | --- | --- | --- |
| gr_fa_1 | 1.99 us | 2.72 us | 156.6 us | 206.4 us |

With gr_fa_1 the carry-select adder's worst delay is 1.37 times the ripple-carry adder's at tt and 1.32 times at ss, and it takes 3.9 times the energy per addition at tt.

In four bits the carry-select adder's chains are as long as the ripple-carry adder's, and its multiplexer (two gr_xor2_1 and the COUT of a gr_ha_1) adds to every path, while the second chain and the five multiplexers add to its energy.
