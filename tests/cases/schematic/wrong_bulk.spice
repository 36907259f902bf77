* n device bulk on the rail instead of VNB
.subckt gr_inv_t A VGND VNB VPB VPWR Y
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
