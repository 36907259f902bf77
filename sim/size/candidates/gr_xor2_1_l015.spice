* gr_xor2_1 with every nfet at l = 0.15 um, to compare with the chosen l = 0.25 um
.subckt gr_xor2_1 A B VGND VNB VPB VPWR X
XN1 nor A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 nor B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP2 nor B p1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN3 X nor VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 X B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP5 X nor p2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends
