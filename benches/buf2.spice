* buf2, the input driver of the block run and the study
* Two static CMOS inverters on their own supply. Sizes are in um under .option scale=1e-6, and every
* device carries the junctions of one finger with a 0.29 um contacted diffusion.
.subckt buf2 in out vbuf vgnd wn=0.84 wp=0.42
xn1 mid in vgnd vgnd sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 mid in vbuf vbuf sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn2 out mid vgnd vgnd sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp2 out mid vbuf vbuf sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends
