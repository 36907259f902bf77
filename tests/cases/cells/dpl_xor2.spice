* X = A ^ B through a DPL XNOR and a restoring inverter; the four pass devices pair into two split-poly columns
.subckt dpl_xor2 A B VGND VNB VPB VPWR X
XNA a_n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XPA a_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XNB b_n B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XPB b_n B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN1 xn A B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN2 xn a_n b_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP1 xn B a_n VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 xn b_n A VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNO X xn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XPO X xn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends
