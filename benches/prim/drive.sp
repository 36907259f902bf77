* grapl primitives: drive and off current of each extracted device against a bare kit device

* Every device is placed four times: the cell and a bare kit device of the same w, l and
* finger count, each on (|Vgs| = |Vds| = vdd) and off (Vgs = 0, |Vds| = vdd). The on current
* is taken at the drain. The off current is taken at the source, because at 25 C and below
* the drain current of an off device is mostly drain junction leakage, and BSIM4 gives the
* bare device's junction (ad = pd = 0) a fixed saturation current of 1e-14 A.

.param vdd=0.5

* Lower gmin, so that it does not add 0.5 pA per junction to the 23 pA of the smallest on
* current (nfet_01v8, 0.42 um, ss at -40 C).
.option gmin=1e-15

* Bare references of the fingered cells, one kit device per finger as extraction gives them.
* The kit scales its corner shift of threshold with the instance's w, so a single device of
* w = 2.6 and nf = 4 does not stand for four 0.65 um fingers. At ss -40 C it carried 1.93 times
* their current (signoff sim signoff/primitives.toml drive --schematic, 2026-12-19).
.subckt ref_nfet_01v8_nf4 d g s b
x1 d g s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x2 d g s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x3 d g s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x4 d g s b sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt ref_nfet_01v8_lvt_nf4 d g s b
x1 d g s b sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
x2 d g s b sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
x3 d g s b sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
x4 d g s b sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
.ends

.subckt ref_pfet_01v8_nf4 d g s b
x1 d g s b sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
x2 d g s b sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
x3 d g s b sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
x4 d g s b sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends

vdd vdd 0 {vdd}

* nfet_01v8, one finger of 0.42 um
vn1_on      vdd n1_on 0
vrn1_on     vdd rn1_on 0
vn1_off     n1_off 0 0
vrn1_off    rn1_off 0 0
xn1_on      n1_on vdd 0 0 grp_nfet_01v8_nf1
xrn1_on     rn1_on vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn1_off     vdd 0 n1_off 0 grp_nfet_01v8_nf1
xrn1_off    vdd 0 rn1_off 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* nfet_01v8, four fingers of 0.65 um
vn4_on      vdd n4_on 0
vrn4_on     vdd rn4_on 0
vn4_off     n4_off 0 0
vrn4_off    rn4_off 0 0
xn4_on      n4_on vdd 0 0 grp_nfet_01v8_nf4
xrn4_on     rn4_on vdd 0 0 ref_nfet_01v8_nf4
xn4_off     vdd 0 n4_off 0 grp_nfet_01v8_nf4
xrn4_off    vdd 0 rn4_off 0 ref_nfet_01v8_nf4

* nfet_01v8_lvt, one finger of 0.42 um
vl1_on      vdd l1_on 0
vrl1_on     vdd rl1_on 0
vl1_off     l1_off 0 0
vrl1_off    rl1_off 0 0
xl1_on      l1_on vdd 0 0 grp_nfet_01v8_lvt_nf1
xrl1_on     rl1_on vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xl1_off     vdd 0 l1_off 0 grp_nfet_01v8_lvt_nf1
xrl1_off    vdd 0 rl1_off 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* nfet_01v8_lvt, four fingers of 0.65 um
vl4_on      vdd l4_on 0
vrl4_on     vdd rl4_on 0
vl4_off     l4_off 0 0
vrl4_off    rl4_off 0 0
xl4_on      l4_on vdd 0 0 grp_nfet_01v8_lvt_nf4
xrl4_on     rl4_on vdd 0 0 ref_nfet_01v8_lvt_nf4
xl4_off     vdd 0 l4_off 0 grp_nfet_01v8_lvt_nf4
xrl4_off    vdd 0 rl4_off 0 ref_nfet_01v8_lvt_nf4

* pfet_01v8, one finger of 0.42 um
vp1_on      p1_on 0 0
vrp1_on     rp1_on 0 0
vp1_off     vdd p1_off 0
vrp1_off    vdd rp1_off 0
xp1_on      p1_on 0 vdd vdd grp_pfet_01v8_nf1
xrp1_on     rp1_on 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xp1_off     0 vdd p1_off vdd grp_pfet_01v8_nf1
xrp1_off    0 vdd rp1_off vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* pfet_01v8, four fingers of 1.0 um
vp4_on      p4_on 0 0
vrp4_on     rp4_on 0 0
vp4_off     vdd p4_off 0
vrp4_off    vdd rp4_off 0
xp4_on      p4_on 0 vdd vdd grp_pfet_01v8_nf4
xrp4_on     rp4_on 0 vdd vdd ref_pfet_01v8_nf4
xp4_off     0 vdd p4_off vdd grp_pfet_01v8_nf4
xrp4_off    0 vdd rp4_off vdd ref_pfet_01v8_nf4

.control
op

let ion = 1e9 * i(vn1_on)
let ioff = 1e12 * i(vn1_off)
let on_ratio = i(vn1_on) / i(vrn1_on)
let off_ratio = i(vn1_off) / i(vrn1_off)
echo "ion_nfet_01v8_nf1 = $&ion"
echo "ioff_nfet_01v8_nf1 = $&ioff"
echo "on_ratio_nfet_01v8_nf1 = $&on_ratio"
echo "off_ratio_nfet_01v8_nf1 = $&off_ratio"

let ion = 1e9 * i(vn4_on)
let ioff = 1e12 * i(vn4_off)
let on_ratio = i(vn4_on) / i(vrn4_on)
let off_ratio = i(vn4_off) / i(vrn4_off)
echo "ion_nfet_01v8_nf4 = $&ion"
echo "ioff_nfet_01v8_nf4 = $&ioff"
echo "on_ratio_nfet_01v8_nf4 = $&on_ratio"
echo "off_ratio_nfet_01v8_nf4 = $&off_ratio"

let ion = 1e9 * i(vl1_on)
let ioff = 1e12 * i(vl1_off)
let on_ratio = i(vl1_on) / i(vrl1_on)
let off_ratio = i(vl1_off) / i(vrl1_off)
echo "ion_nfet_01v8_lvt_nf1 = $&ion"
echo "ioff_nfet_01v8_lvt_nf1 = $&ioff"
echo "on_ratio_nfet_01v8_lvt_nf1 = $&on_ratio"
echo "off_ratio_nfet_01v8_lvt_nf1 = $&off_ratio"

let ion = 1e9 * i(vl4_on)
let ioff = 1e12 * i(vl4_off)
let on_ratio = i(vl4_on) / i(vrl4_on)
let off_ratio = i(vl4_off) / i(vrl4_off)
echo "ion_nfet_01v8_lvt_nf4 = $&ion"
echo "ioff_nfet_01v8_lvt_nf4 = $&ioff"
echo "on_ratio_nfet_01v8_lvt_nf4 = $&on_ratio"
echo "off_ratio_nfet_01v8_lvt_nf4 = $&off_ratio"

let ion = 1e9 * i(vp1_on)
let ioff = 1e12 * i(vp1_off)
let on_ratio = i(vp1_on) / i(vrp1_on)
let off_ratio = i(vp1_off) / i(vrp1_off)
echo "ion_pfet_01v8_nf1 = $&ion"
echo "ioff_pfet_01v8_nf1 = $&ioff"
echo "on_ratio_pfet_01v8_nf1 = $&on_ratio"
echo "off_ratio_pfet_01v8_nf1 = $&off_ratio"

let ion = 1e9 * i(vp4_on)
let ioff = 1e12 * i(vp4_off)
let on_ratio = i(vp4_on) / i(vrp4_on)
let off_ratio = i(vp4_off) / i(vrp4_off)
echo "ion_pfet_01v8_nf4 = $&ion"
echo "ioff_pfet_01v8_nf4 = $&ioff"
echo "on_ratio_pfet_01v8_nf4 = $&on_ratio"
echo "off_ratio_pfet_01v8_nf4 = $&off_ratio"

.endc

.end
