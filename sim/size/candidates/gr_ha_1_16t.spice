* gr_ha_1 candidate, 16 devices: NAND2 and inverter for COUT, the NOR2 and AOI21 of gr_xor2_1 for SUM
.subckt gr_ha_1 A B VGND VNB VPB VPWR COUT SUM
* carry, COUT = A B through a NAND2 and an inverter
XP1 nand A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP2 nand B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN1 nand A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP3 COUT nand VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN3 COUT nand VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25

* sum, SUM = not (A B + nor)
XN4 nor A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN5 nor B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP4 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP5 nor B p1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN6 SUM nor VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN7 SUM B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN8 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP6 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP7 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP8 SUM nor p2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends
