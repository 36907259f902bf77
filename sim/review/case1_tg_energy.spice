* Case 1: TG adder with A=1 B=0 and CIN toggled, ideal ramps against buffered inputs
.include $models
.include $cells
.option scale=1e-6 method=gear
.param vdd=0.5 ramp=20n

* every CIN source follows this edge pair: rise at 2 us, fall at 5 us
.param t1=2u t2=5u tend=8u

* ideal ramps on the 20T adder
vpwr_i vpwr_i 0 {vdd}
va_i a_i 0 {vdd}
vb_i b_i 0 0
vcin_i cin_i 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0 {tend} 0)
xi a_i b_i cin_i cout_i sum_i vpwr_i 0 fa_tg20
cco_i cout_i 0 10f
csu_i sum_i 0 10f

* every input of the 20T adder through buf2 on its own supply
vpwr_b vpwr_b 0 {vdd}
vbuf_b vbuf_b 0 {vdd}
va_b a_bi 0 {vdd}
vb_b b_bi 0 0
vcin_b cin_bi 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0 {tend} 0)
xba a_bi a_b vbuf_b 0 buf2
xbb b_bi b_b vbuf_b 0 buf2
xbc cin_bi cin_bo vbuf_b 0 buf2
vm_b cin_bo cin_b 0
xb a_b b_b cin_b cout_b sum_b vpwr_b 0 fa_tg20
cco_b cout_b 0 10f
csu_b sum_b 0 10f

* ideal ramps on the 24T adder with restoring outputs
vpwr_r vpwr_r 0 {vdd}
va_r a_r 0 {vdd}
vb_r b_r 0 0
vcin_r cin_r 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0 {tend} 0)
xr a_r b_r cin_r cout_r sum_r vpwr_r 0 fa_tg24
cco_r cout_r 0 10f
csu_r sum_r 0 10f

* every input of the 24T adder through buf2 on its own supply
vpwr_s vpwr_s 0 {vdd}
vbuf_s vbuf_s 0 {vdd}
va_s a_si 0 {vdd}
vb_s b_si 0 0
vcin_s cin_si 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0 {tend} 0)
xsa a_si a_s vbuf_s 0 buf2
xsb b_si b_s vbuf_s 0 buf2
xsc cin_si cin_so vbuf_s 0 buf2
vm_s cin_so cin_s 0
xs a_s b_s cin_s cout_s sum_s vpwr_s 0 fa_tg24
cco_s cout_s 0 10f
csu_s sum_s 0 10f

* hand checks: the same ramp straight onto 10 fF, and through 10 Mohm onto 10 fF
vcal cal 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0 {tend} 0)
ccal cal 0 10f
vrc rc_in 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0 {tend} 0)
rrc rc_in rc_out 10meg
crc rc_out 0 10f

.control
tran 0.5n 8u 0 2n
set wr_singlescale
set wr_vecnames
wrdata $data v(a_i) v(b_i) v(a_bi) v(b_bi) v(a_r) v(b_r) v(a_si) v(b_si) v(cin_i) v(cout_i) v(sum_i) i(vpwr_i) i(va_i) i(vb_i) i(vcin_i) v(cin_bi) v(cin_b) v(cout_b) v(sum_b) i(vpwr_b) i(vbuf_b) i(va_b) i(vb_b) i(vcin_b) i(vm_b) v(cin_si) v(cin_s) v(cout_s) v(sum_s) i(vpwr_s) i(vbuf_s) i(va_s) i(vb_s) i(vcin_s) i(vm_s) v(cin_r) v(cout_r) v(sum_r) i(vpwr_r) i(va_r) i(vb_r) i(vcin_r) v(cal) i(vcal) v(rc_in) v(rc_out)
echo "BENCH DONE"
quit
.endc
.end
