* gr_fa_dpl_1: 26-transistor double pass-transistor logic full adder, sized for a 0.5 V rail
.subckt gr_fa_dpl_1 A B CIN VGND VNB VPB VPWR COUT SUM

* input inverters
XMPI1 a_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMNI1 a_n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.25
XMPI2 b_n B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMNI2 b_n B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.25
XMPI3 cin_n CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMNI3 cin_n CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.25

* x = A ^ B
XMNX1 x A b_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMNX2 x a_n B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMPX1 x B A VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPX2 x b_n a_n VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* x_n = !(A ^ B)
XMNX3 x_n A B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMNX4 x_n a_n b_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMPX3 x_n B a_n VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPX4 x_n b_n A VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* sumb = !(x ^ CIN)
XMNS1 sumb x CIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMNS2 sumb x_n cin_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMPS1 sumb CIN x_n VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPS2 sumb cin_n x VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* coutb = x ? cin_n : a_n
XMNC1 coutb x cin_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMNC2 coutb x_n a_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMPC1 coutb x_n cin_n VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPC2 coutb x a_n VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* output inverters
XMPO1 COUT coutb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMNO1 COUT coutb VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.25
XMPO2 SUM sumb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMNO2 SUM sumb VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.25
.ends
