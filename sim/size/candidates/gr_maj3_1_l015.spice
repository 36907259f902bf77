* gr_maj3_1 with every nfet at l = 0.15 um, to compare with the chosen l = 0.25 um
.subckt gr_maj3_1 A B C VGND VNB VPB VPWR X
XN1 maj_n A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 maj_n C n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 maj_n A p1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP3 maj_n C p2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP4 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP5 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN6 X maj_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 X maj_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends
