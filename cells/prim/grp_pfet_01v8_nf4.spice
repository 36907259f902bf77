* grp_pfet_01v8_nf4: pfet_01v8 primitive, w = 1.0 um per finger, 4 fingers (written with m)
.subckt grp_pfet_01v8_nf4 D G S B
X0 D G S B sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=4
.ends
