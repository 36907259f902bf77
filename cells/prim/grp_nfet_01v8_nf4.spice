* grp_nfet_01v8_nf4: nfet_01v8 primitive, w = 0.65 um per finger, 4 fingers (one line a finger, as extracted)
.subckt grp_nfet_01v8_nf4 D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
