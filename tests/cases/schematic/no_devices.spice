* an empty cell
.subckt gr_inv_t A VGND VNB VPB VPWR Y
.ends
