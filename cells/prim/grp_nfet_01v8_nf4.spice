* grp_nfet_01v8_nf4: nfet_01v8 primitive, w = 0.65 um per finger, 4 fingers (written as total w with nf)
.subckt grp_nfet_01v8_nf4 D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=4
.ends
