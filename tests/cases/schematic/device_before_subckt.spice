* device outside the cell
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.subckt gr_inv_t A VGND VNB VPB VPWR Y
.ends
