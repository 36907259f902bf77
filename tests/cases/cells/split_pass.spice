* A to Z through a pass pair whose nfet (S) and pfet (T) gates differ, and a restoring inverter
.subckt split_pass A S T VGND VNB VPB VPWR Z
XN1 y S A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP1 y T A VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNO Z y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XPO Z y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends
