* Case 5 cross-check: operating point of the CPL core for one held vector
.include $models
.include $cells
.option scale=1e-6
.param vdd=0.5

va a 0 $va
vb b 0 $vb
vc cin 0 $vc

vpwr_n vpwr_n 0 {vdd}
xn a b cin cout_n sum_n p_n pb_n s_n sb_n co_n cob_n vpwr_n 0 fa_cpl26
cco_n cout_n 0 10f
csu_n sum_n 0 10f

.control
op
$results
echo "BENCH DONE"
quit
.endc
.end
