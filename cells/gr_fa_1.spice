* gr_fa_1: 28-transistor mirror full adder, sized for a 0.5 V rail
.subckt gr_fa_1 A B CIN VGND VNB VPB VPWR COUT SUM

* carry stage, coutb = not majority(A, B, CIN)
XMPC1 pc1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC2 pc1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC3 coutb CIN pc1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC4 pc2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC5 coutb B pc2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMNC1 coutb CIN nc1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMNC2 nc1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMNC3 nc1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMNC4 coutb B nc2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMNC5 nc2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25

* sum stage, sumb = not (A B CIN + (A + B + CIN) coutb)
XMPS1 ps1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS2 ps1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS3 ps1 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS4 sumb coutb ps1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS5 ps2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS6 ps3 B ps2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS7 sumb CIN ps3 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMNS1 sumb coutb ns1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMNS2 ns1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMNS3 ns1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMNS4 ns1 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMNS5 sumb CIN ns3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMNS6 ns3 B ns2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMNS7 ns2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25

* output inverters
XMPO1 COUT coutb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMNO1 COUT coutb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMPO2 SUM sumb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMNO2 SUM sumb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
.ends
