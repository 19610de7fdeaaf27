* a P pull-up and an N pull-down with different gates, which share one split column
.subckt atsyn_case_split A B Y VDD VSS
XMP0 Y A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMN0 Y B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends
