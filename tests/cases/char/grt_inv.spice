* grt_inv: one inverter for the characteriser's own tests, drawn in no layout
.subckt grt_inv A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
Cw0 A VGND 2e-16
Cw1 Y VGND 3e-16
.ends grt_inv
