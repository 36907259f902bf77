* continuation with nothing before it
+ w=0.84
.subckt gr_inv_t A VGND VNB VPB VPWR Y
.ends
