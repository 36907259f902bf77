* inverter with two-finger devices: two gate columns on A, each with one finger of each device
.subckt inv_fingered A VGND VNB VPB VPWR Y
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=2
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=2
.ends
