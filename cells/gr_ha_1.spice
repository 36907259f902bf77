* gr_ha_1: half adder, NAND2 and inverter for COUT, OAI21 and inverter for SUM, sized for 0.5 V
.subckt gr_ha_1 A B VGND VNB VPB VPWR COUT SUM
XP1 nand A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP2 nand B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN1 nand A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP3 COUT nand VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN3 COUT nand VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN4 sumb nand n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN5 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN6 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP4 sumb nand VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP5 sumb B p1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP6 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP7 SUM sumb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN7 SUM sumb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
.ends
