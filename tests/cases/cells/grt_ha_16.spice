* 16-device half adder: NAND2 and inverter for COUT, the gr_xor2_1 topology for SUM
.subckt grt_ha_16 A B VGND VNB VPB VPWR COUT SUM
XN1 nor A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN2 nor B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP2 nor B p1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN3 SUM nor VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN4 SUM B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN5 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP3 p2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP5 SUM nor p2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN6 coutn A n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN7 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP6 coutn A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XP7 coutn B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN8 COUT coutn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP8 COUT coutn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends
