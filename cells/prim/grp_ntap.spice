* grp_ntap: n-well tap
.subckt grp_ntap VPB
.ends
