* grt_inv_weak: the test inverter with a 15 Mohm resistor from its output to ground, so its high level misses the rail
.subckt grt_inv_weak A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
R0 Y VGND 15e6
.ends grt_inv_weak
