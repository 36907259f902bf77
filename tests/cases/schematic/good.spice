* two-input NAND in every accepted notation
.SUBCKT gr_nand2_t A B VGND VNB VPB VPWR Y

XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2
xmp2 Y B VPWR VPB sky130_fd_pr__pfet_01v8
+ w = 840000u
+ l=150000u
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=6.5e-1 l=0.15
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 mult=1
.ENDS gr_nand2_t
