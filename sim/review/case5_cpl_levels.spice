* Case 5: CPL adder pass-node and output levels, each input vector held 2 ms
.include $models
.include $cells
.option scale=1e-6 method=gear
.param vdd=0.5 ramp=$ramp hold=2m
.param wpu=0.42 lpu=0.15

* vectors 000 to 111 in binary order (A is the high bit), one per hold
va a 0 pwl(0 0 {4*hold} 0 {4*hold+ramp} {vdd} {8*hold} {vdd})
vb b 0 pwl(0 0 {2*hold} 0 {2*hold+ramp} {vdd} {4*hold} {vdd} {4*hold+ramp} 0
+ {6*hold} 0 {6*hold+ramp} {vdd} {8*hold} {vdd})
vc cin 0 pwl(0 0 {hold} 0 {hold+ramp} {vdd} {2*hold} {vdd} {2*hold+ramp} 0
+ {3*hold} 0 {3*hold+ramp} {vdd} {4*hold} {vdd} {4*hold+ramp} 0
+ {5*hold} 0 {5*hold+ramp} {vdd} {6*hold} {vdd} {6*hold+ramp} 0
+ {7*hold} 0 {7*hold+ramp} {vdd} {8*hold} {vdd})

* without pull-ups
vpwr_n vpwr_n 0 {vdd}
xn a b cin cout_n sum_n p_n pb_n s_n sb_n co_n cob_n vpwr_n 0 fa_cpl26
cco_n cout_n 0 10f
csu_n sum_n 0 10f

* with cross-coupled pull-ups
vpwr_u vpwr_u 0 {vdd}
xu a b cin cout_u sum_u p_u pb_u s_u sb_u co_u cob_u vpwr_u 0 fa_cpl32 wpu={wpu} lpu={lpu}
cco_u cout_u 0 10f
csu_u sum_u 0 10f

.control
set wr_singlescale
set wr_vecnames
$sweep
echo "BENCH DONE"
quit
.endc
.end
