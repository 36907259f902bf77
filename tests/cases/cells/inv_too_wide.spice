* inverter whose pull-up finger is wider than the p row holds under the hvtp band
.subckt inv_too_wide A VGND VNB VPB VPWR Y
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.70 l=0.15
.ends
