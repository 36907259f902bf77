* grp_pfet_01v8_nf1: pfet_01v8 primitive, w = 0.42 um per finger, one finger (sizes in the kit netlist units)
.subckt grp_pfet_01v8_nf1 D G S B
X0 D G S B sky130_fd_pr__pfet_01v8 w=420000u l=150000u
.ends
