* matched NMOS pair at W/L 0.5/0.13, drains apart and sources joined
.subckt mc_pair D1 D2 S
XM1 D1 D1 S S sg13_lv_nmos w=0.5u l=0.13u
XM2 D2 D2 S S sg13_lv_nmos w=0.5u l=0.13u
.ends
