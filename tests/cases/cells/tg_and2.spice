* X = A & S through a transmission gate: A reaches only the pass devices' diffusion
.subckt tg_and2 A S VGND VNB VPB VPWR X
XN1 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP1 sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN2 X S A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP2 X sb A VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN3 X sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
.ends
