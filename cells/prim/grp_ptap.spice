* grp_ptap: substrate tap
.subckt grp_ptap VNB
.ends
