* grp_nfet_01v8_lvt_nf1: nfet_01v8_lvt primitive, w = 0.42 um per finger, one finger
.subckt grp_nfet_01v8_lvt_nf1 D G S B
X0 D G S B sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
.ends
