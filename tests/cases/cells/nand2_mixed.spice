* nand2 with two p widths, whose shared strip steps from 0.42 to 0.55 um
.subckt nand2_mixed A B VGND VNB VPB VPWR Y
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends
