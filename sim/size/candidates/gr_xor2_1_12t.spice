* gr_xor2_1, 12-device form: input inverters into a complementary XOR stage
.subckt gr_xor2_1 A B VGND VNB VPB VPWR X
XN1 a_n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP1 a_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN2 b_n B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP2 b_n B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN3 X A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN4 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN5 X a_n n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN6 n2 b_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP3 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP4 X b_n p1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP5 p2 a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP6 X B p2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends
