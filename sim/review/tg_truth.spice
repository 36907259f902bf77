* TG adders through all eight vectors, each held 5 us, to confirm their function
.include $models
.include $cells
.option scale=1e-6 method=gear
.param vdd=0.5 ramp=20n hold=5u

* vectors 000 to 111 in binary order (A is the high bit)
va a 0 pwl(0 0 {4*hold} 0 {4*hold+ramp} {vdd} {8*hold} {vdd})
vb b 0 pwl(0 0 {2*hold} 0 {2*hold+ramp} {vdd} {4*hold} {vdd} {4*hold+ramp} 0
+ {6*hold} 0 {6*hold+ramp} {vdd} {8*hold} {vdd})
vc cin 0 pwl(0 0 {hold} 0 {hold+ramp} {vdd} {2*hold} {vdd} {2*hold+ramp} 0
+ {3*hold} 0 {3*hold+ramp} {vdd} {4*hold} {vdd} {4*hold+ramp} 0
+ {5*hold} 0 {5*hold+ramp} {vdd} {6*hold} {vdd} {6*hold+ramp} 0
+ {7*hold} 0 {7*hold+ramp} {vdd} {8*hold} {vdd})

vpwr vpwr 0 {vdd}
x20 a b cin cout_t sum_t vpwr 0 fa_tg20
x24 a b cin cout_r sum_r vpwr 0 fa_tg24
cco_t cout_t 0 10f
csu_t sum_t 0 10f
cco_r cout_r 0 10f
csu_r sum_r 0 10f

.control
tran 10n 40u 0 50n
set wr_singlescale
set wr_vecnames
wrdata $data v(sum_t) v(cout_t) v(sum_r) v(cout_r)
echo "BENCH DONE"
quit
.endc
.end
