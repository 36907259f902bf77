* Review-case schematics: TG full adders, input buffer and CPL pass network at 0.5 V
*
* Sizes are in um under .option scale=1e-6. Every device carries drain and source
* junctions for a single finger with a 0.29 um contacted diffusion, because junction
* charge is part of what the inputs of a pass-transistor cell have to supply.

* complementary TG switch, passes IN to OUT while EN is high and ENB low
.subckt tgate in out en enb vpwr vgnd wn=0.42 wp=0.84
xn in en out vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp in enb out vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* cell inverter, pfet_01v8 over nfet_01v8_lvt
.subckt inv in out vpwr vgnd wn=0.42 wp=0.84
xn out in vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vpwr vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* 20-transistor TG full adder, unbuffered
* P = A ^ B, SUM = P ? CIN_N : CIN, COUT = P ? CIN : A
.subckt fa_tg20 a b cin cout sum vpwr vgnd
xia a a_n vpwr vgnd inv
xib b b_n vpwr vgnd inv
xic cin cin_n vpwr vgnd inv
xip p p_n vpwr vgnd inv
xt1 b p a_n a vpwr vgnd tgate
xt2 b_n p a a_n vpwr vgnd tgate
xt3 cin sum p_n p vpwr vgnd tgate
xt4 cin_n sum p p_n vpwr vgnd tgate
xt5 a cout p_n p vpwr vgnd tgate
xt6 cin cout p p_n vpwr vgnd tgate
.ends

* 24-transistor TG full adder with restoring output inverters
* SUM_N = CIN ? P : P_N, COUT_N = P ? CIN_N : A_N, and one inverter on each
.subckt fa_tg24 a b cin cout sum vpwr vgnd
xia a a_n vpwr vgnd inv
xib b b_n vpwr vgnd inv
xic cin cin_n vpwr vgnd inv
xip p p_n vpwr vgnd inv
xt1 b p a_n a vpwr vgnd tgate
xt2 b_n p a a_n vpwr vgnd tgate
xt3 p_n sum_n cin_n cin vpwr vgnd tgate
xt4 p sum_n cin cin_n vpwr vgnd tgate
xt5 a_n cout_n p_n p vpwr vgnd tgate
xt6 cin_n cout_n p p_n vpwr vgnd tgate
xis sum_n sum vpwr vgnd inv
xio cout_n cout vpwr vgnd inv
.ends

* input driver, two static CMOS inverters on their own supply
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

* CPL pass devices and restoring inverters
.subckt npass in out g vgnd wn=0.84
xn in g out vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* restoring inverter, switching point pulled low for a weak high level
.subckt rinv in out vpwr vgnd wn=0.84 wp=0.42
xn out in vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vpwr vpwr sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* pull-up from VPWR onto NODE, gated by the complementary node
.subckt pullup node other vpwr wpu=0.42 lpu=0.15
xp node other vpwr vpwr sky130_fd_pr__pfet_01v8 w={wpu} l={lpu}
+ ad={wpu*0.29} as={wpu*0.29} pd={2*(wpu+0.29)} ps={2*(wpu+0.29)}
.ends

* CPL full adder core, 26 transistors, with its pass nodes as ports
* pass nodes: p, p_n (A ^ B), s, s_n (sum), co, co_n (carry)
.subckt fa_cpl26 a b cin cout sum p p_n s s_n co co_n vpwr vgnd
xia a a_n vpwr vgnd inv
xib b b_n vpwr vgnd inv
xic cin cin_n vpwr vgnd inv
* P = A ? B_N : B
xm1 b_n p a vgnd npass
xm2 b p a_n vgnd npass
xm3 b p_n a vgnd npass
xm4 b_n p_n a_n vgnd npass
* S = CIN ? P_N : P
xm5 p_n s cin vgnd npass
xm6 p s cin_n vgnd npass
xm7 p s_n cin vgnd npass
xm8 p_n s_n cin_n vgnd npass
* CO = P ? CIN : A
xm9 cin co p vgnd npass
xm10 a co p_n vgnd npass
xm11 cin_n co_n p vgnd npass
xm12 a_n co_n p_n vgnd npass
* restoring inverters, SUM and COUT leave the cell
xr1 s_n sum vpwr vgnd rinv
xr2 s sum_n vpwr vgnd rinv
xr3 co_n cout vpwr vgnd rinv
xr4 co cout_n vpwr vgnd rinv
.ends

* 32-transistor CPL full adder: the core with a cross-coupled pfet pair on each pass-node pair
.subckt fa_cpl32 a b cin cout sum p p_n s s_n co co_n vpwr vgnd wpu=0.42 lpu=0.15
xcore a b cin cout sum p p_n s s_n co co_n vpwr vgnd fa_cpl26
xu1 p p_n vpwr pullup wpu={wpu} lpu={lpu}
xu2 p_n p vpwr pullup wpu={wpu} lpu={lpu}
xu3 s s_n vpwr pullup wpu={wpu} lpu={lpu}
xu4 s_n s vpwr pullup wpu={wpu} lpu={lpu}
xu5 co co_n vpwr pullup wpu={wpu} lpu={lpu}
xu6 co_n co vpwr pullup wpu={wpu} lpu={lpu}
.ends
