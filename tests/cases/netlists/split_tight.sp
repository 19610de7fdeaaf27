* as split_edge with the P device 5 nm wider, one grid step short of a split column
.subckt split_tight A B Y VDD VSS
XMP0 Y A VDD VDD sg13_lv_pmos w=0.845u l=0.13u
XMN0 Y B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ends
