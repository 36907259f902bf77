* Case 2: TG adders chained four deep, against one stage alone
.include $models
.include $cells
.option scale=1e-6 method=gear
.param vdd=0.5 ramp=20n
.param t1=2u t2=6u tend=10u
* A=1 and B=0 in every stage, so each COUT follows its CIN

* four fa_tg20 in a chain, ideal CIN ramp
vpwr_tci vpwr_tci 0 {vdd}
va_tci a_tci 0 {vdd}
vb_tci b_tci 0 0
vcin_tci c0_tci 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0 {tend} 0)
x1_tci a_tci b_tci c0_tci c1_tci s1_tci vpwr_tci 0 fa_tg20
x2_tci a_tci b_tci c1_tci c2_tci s2_tci vpwr_tci 0 fa_tg20
x3_tci a_tci b_tci c2_tci c3_tci s3_tci vpwr_tci 0 fa_tg20
x4_tci a_tci b_tci c3_tci c4_tci s4_tci vpwr_tci 0 fa_tg20
cload_tci c4_tci 0 10f

* four fa_tg20 in a chain, CIN through buf2
vpwr_tcb vpwr_tcb 0 {vdd}
va_tcb a_tcb 0 {vdd}
vb_tcb b_tcb 0 0
vbuf_tcb vbuf_tcb 0 {vdd}
vcin_tcb cin_tcbi 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0 {tend} 0)
xbuf_tcb cin_tcbi cin_tcbo vbuf_tcb 0 buf2
vm_tcb cin_tcbo c0_tcb 0
x1_tcb a_tcb b_tcb c0_tcb c1_tcb s1_tcb vpwr_tcb 0 fa_tg20
x2_tcb a_tcb b_tcb c1_tcb c2_tcb s2_tcb vpwr_tcb 0 fa_tg20
x3_tcb a_tcb b_tcb c2_tcb c3_tcb s3_tcb vpwr_tcb 0 fa_tg20
x4_tcb a_tcb b_tcb c3_tcb c4_tcb s4_tcb vpwr_tcb 0 fa_tg20
cload_tcb c4_tcb 0 10f

* one fa_tg20 alone, COUT load open
vpwr_tao vpwr_tao 0 {vdd}
va_tao a_tao 0 {vdd}
vb_tao b_tao 0 0
vcin_tao c0_tao 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0 {tend} 0)
x1_tao a_tao b_tao c0_tao c1_tao s1_tao vpwr_tao 0 fa_tg20

* one fa_tg20 alone, COUT load 10f
vpwr_taf vpwr_taf 0 {vdd}
va_taf a_taf 0 {vdd}
vb_taf b_taf 0 0
vcin_taf c0_taf 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0 {tend} 0)
x1_taf a_taf b_taf c0_taf c1_taf s1_taf vpwr_taf 0 fa_tg20
cload_taf c1_taf 0 10f

* one fa_tg20 alone, COUT load ${cnext_fa_tg20}
vpwr_tan vpwr_tan 0 {vdd}
va_tan a_tan 0 {vdd}
vb_tan b_tan 0 0
vcin_tan c0_tan 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0 {tend} 0)
x1_tan a_tan b_tan c0_tan c1_tan s1_tan vpwr_tan 0 fa_tg20
cload_tan c1_tan 0 ${cnext_fa_tg20}

* four fa_tg24 in a chain, ideal CIN ramp
vpwr_rci vpwr_rci 0 {vdd}
va_rci a_rci 0 {vdd}
vb_rci b_rci 0 0
vcin_rci c0_rci 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0 {tend} 0)
x1_rci a_rci b_rci c0_rci c1_rci s1_rci vpwr_rci 0 fa_tg24
x2_rci a_rci b_rci c1_rci c2_rci s2_rci vpwr_rci 0 fa_tg24
x3_rci a_rci b_rci c2_rci c3_rci s3_rci vpwr_rci 0 fa_tg24
x4_rci a_rci b_rci c3_rci c4_rci s4_rci vpwr_rci 0 fa_tg24
cload_rci c4_rci 0 10f

* four fa_tg24 in a chain, CIN through buf2
vpwr_rcb vpwr_rcb 0 {vdd}
va_rcb a_rcb 0 {vdd}
vb_rcb b_rcb 0 0
vbuf_rcb vbuf_rcb 0 {vdd}
vcin_rcb cin_rcbi 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0 {tend} 0)
xbuf_rcb cin_rcbi cin_rcbo vbuf_rcb 0 buf2
vm_rcb cin_rcbo c0_rcb 0
x1_rcb a_rcb b_rcb c0_rcb c1_rcb s1_rcb vpwr_rcb 0 fa_tg24
x2_rcb a_rcb b_rcb c1_rcb c2_rcb s2_rcb vpwr_rcb 0 fa_tg24
x3_rcb a_rcb b_rcb c2_rcb c3_rcb s3_rcb vpwr_rcb 0 fa_tg24
x4_rcb a_rcb b_rcb c3_rcb c4_rcb s4_rcb vpwr_rcb 0 fa_tg24
cload_rcb c4_rcb 0 10f

* one fa_tg24 alone, COUT load open
vpwr_rao vpwr_rao 0 {vdd}
va_rao a_rao 0 {vdd}
vb_rao b_rao 0 0
vcin_rao c0_rao 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0 {tend} 0)
x1_rao a_rao b_rao c0_rao c1_rao s1_rao vpwr_rao 0 fa_tg24

* one fa_tg24 alone, COUT load 10f
vpwr_raf vpwr_raf 0 {vdd}
va_raf a_raf 0 {vdd}
vb_raf b_raf 0 0
vcin_raf c0_raf 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0 {tend} 0)
x1_raf a_raf b_raf c0_raf c1_raf s1_raf vpwr_raf 0 fa_tg24
cload_raf c1_raf 0 10f

* one fa_tg24 alone, COUT load ${cnext_fa_tg24}
vpwr_ran vpwr_ran 0 {vdd}
va_ran a_ran 0 {vdd}
vb_ran b_ran 0 0
vcin_ran c0_ran 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0 {tend} 0)
x1_ran a_ran b_ran c0_ran c1_ran s1_ran vpwr_ran 0 fa_tg24
cload_ran c1_ran 0 ${cnext_fa_tg24}

.control
tran 0.5n 10u 0 2n
set wr_singlescale
set wr_vecnames
wrdata $data v(c0_tci) v(c1_tci) v(c2_tci) v(c3_tci) v(c4_tci) i(vpwr_tci) i(vcin_tci) v(c0_tcb) v(c1_tcb) v(c2_tcb) v(c3_tcb) v(c4_tcb) i(vpwr_tcb) i(vcin_tcb) v(cin_tcbi) i(vbuf_tcb) i(vm_tcb) v(c0_tao) v(c1_tao) i(vpwr_tao) i(vcin_tao) v(c0_taf) v(c1_taf) i(vpwr_taf) i(vcin_taf) v(c0_tan) v(c1_tan) i(vpwr_tan) i(vcin_tan) v(c0_rci) v(c1_rci) v(c2_rci) v(c3_rci) v(c4_rci) i(vpwr_rci) i(vcin_rci) v(c0_rcb) v(c1_rcb) v(c2_rcb) v(c3_rcb) v(c4_rcb) i(vpwr_rcb) i(vcin_rcb) v(cin_rcbi) i(vbuf_rcb) i(vm_rcb) v(c0_rao) v(c1_rao) i(vpwr_rao) i(vcin_rao) v(c0_raf) v(c1_raf) i(vpwr_raf) i(vcin_raf) v(c0_ran) v(c1_ran) i(vpwr_ran) i(vcin_ran)
echo "BENCH DONE"
quit
.endc
.end
