* grp_via_li1_met1: li1-to-met1 stack, one net
.subckt grp_via_li1_met1 A
.ends
