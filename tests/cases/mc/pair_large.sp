* matched NMOS pair at W/L 2.0/0.52, sixteen times the gate area of pair_small.sp
.subckt mc_pair D1 D2 S
XM1 D1 D1 S S sg13_lv_nmos w=2.0u l=0.52u
XM2 D2 D2 S S sg13_lv_nmos w=2.0u l=0.52u
.ends
