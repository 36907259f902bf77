* A to Z through two pass pairs in series on the same gates (S on both nfets, T on both pfets) and a restoring inverter
.subckt strap_tg2 A S T VGND VNB VPB VPWR Z
XN1 m S A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP1 m T A VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN2 y S m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP2 y T m VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNO Z y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XPO Z y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends
