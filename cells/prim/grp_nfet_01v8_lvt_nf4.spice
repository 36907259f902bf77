* grp_nfet_01v8_lvt_nf4: nfet_01v8_lvt primitive, w = 0.65 um per finger, 4 fingers (written as four parallel devices)
.subckt grp_nfet_01v8_lvt_nf4 D G S B
X0 D G S B sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
X1 D G S B sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
X2 D G S B sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
X3 D G S B sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
.ends
